v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage: self-biased nmos through rf1, pmos current from vbp} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=out1}
C {devices/iopin.sym} 0 -140 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=rf_in}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=rf_in}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=rf_in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l28 lab=rf_in}
C {devices/lab_pin.sym} 600 30 0 0 {name=l29 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l30 lab=rf_in}
C {devices/lab_pin.sym} 700 30 0 0 {name=l31 lab=ng}
T {dc block, 6 x 5 pf: 31 pf keeps s11 at 0.4 ghz} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN W=400 L=0.25 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=out1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
T {half of gm1 = 80 ms at 8 ma; l = 0.25 cuts flicker noise} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP W=400 L=0.2 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 220 430 0 1 {name=l15 lab=out1}
C {devices/lab_pin.sym} 220 400 0 1 {name=l16 lab=vdd}
T {80 x the vbp unit (5/0.2 at 100 ua): 8 ma} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 200 0 0 {name=RF1 W=2 L=22 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l17 lab=fb}
C {devices/lab_pin.sym} 500 230 0 0 {name=l18 lab=ng}
T {rf1 about 560 ohm: match with gm1 rs = 4, stage gain 10; fb is tied to out1 at the top, a loop-break point for the stability testbench} 520 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CP model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l19 lab=ng}
C {devices/lab_pin.sym} 500 430 0 0 {name=l20 lab=pg}
T {3.3 pf, six times the pmos gate} 520 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 700 430 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 680 400 0 0 {name=l23 lab=vss}
T {about 20 kohm: corner far below the band} 720 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 200 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l24 lab=out1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l25 lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l27 lab=vss}
T {wire load estimate} 900 250 0 0 0.2 0.2 {}
