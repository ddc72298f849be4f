v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage: self-biased nmos through rf1, pmos current from vbp} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=out1}
C {devices/iopin.sym} 0 -140 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} 0 -120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=ng}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=ng}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=ng}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=ng}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=ng}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 200 130 0 0 {name=l18 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l19 lab=ng}
C {devices/lab_pin.sym} 300 130 0 0 {name=l20 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l21 lab=ng}
C {devices/lab_pin.sym} 400 130 0 0 {name=l22 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l23 lab=ng}
C {devices/lab_pin.sym} 500 130 0 0 {name=l24 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 600 130 0 0 {name=l26 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l27 lab=ng}
C {devices/lab_pin.sym} 700 130 0 0 {name=l28 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l29 lab=ng}
C {devices/lab_pin.sym} 800 130 0 0 {name=l30 lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l31 lab=ng}
C {devices/lab_pin.sym} 900 130 0 0 {name=l32 lab=rf_in}
T {dc block, 16 x 1.8 pf: 29 pf keeps s11 at 0.4 ghz; bottom plates on rf_in, the quieter side in the noise study} 200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN W=400 L=0.25 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l33 lab=out1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 220 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l36 lab=vss}
T {71 ms of the 109 ms gm1 at 7.0 ma (tt); 5 um fingers, gates contacted at both ends (about 1.2 ohm)} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP W=370 L=0.2 nf=74 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 220 530 0 1 {name=l39 lab=out1}
C {devices/lab_pin.sym} 220 500 0 1 {name=l40 lab=vdd}
T {74 x the vbp unit (5/0.2 at 100 ua), same finger width as the unit} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 300 0 0 {name=RF1 W=3 L=39 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l41 lab=fb}
C {devices/lab_pin.sym} 600 330 0 0 {name=l42 lab=ng}
T {rf1 about 630 ohm: s11 under -11 db at every corner, stage gain near 11; 117 um2 for matching; fb is tied to out1 at the top, a loop-break point for the stability testbench} 620 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CP1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l43 lab=ng}
C {devices/lab_pin.sym} 600 530 0 0 {name=l44 lab=pg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=CP2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l45 lab=ng}
C {devices/lab_pin.sym} 700 530 0 0 {name=l46 lab=pg}
T {3.4 pf, seven times the pmos gate} 720 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 900 530 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 880 500 0 0 {name=l49 lab=vss}
T {about 20 kohm: corner far below the band} 920 520 0 0 0.2 0.2 {}
