v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second stage: ac-coupled inverter with rf2, always on} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=out1}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=out2}
C {devices/iopin.sym} 0 -140 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=vbp2}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=out1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=ng}
T {0.8 pf, ten times the nmos gate} 220 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l3 lab=out1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l4 lab=pg}
T {1.85 pf, five times the pmos gate} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN W=32 L=0.25 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=out2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
T {self-biased at 1.26 ma; gm2 with the pmos 21 ms (tt)} 240 220 0 0 0.2 0.2 {}
T {nf as drawn: 4 um fingers contacted at both ends, about 8 ohm of gate} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP W=240 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=out2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=vdd}
T {6 x the vbp2 unit (40/0.15): low vov keeps the out2 swing linear at 1.62 v} 240 420 0 0 0.2 0.2 {}
T {nf as drawn: 10 um fingers contacted at both ends, about 11 ohm of gate} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 200 0 0 {name=RF2 W=2 L=48 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l13 lab=fb}
C {devices/lab_pin.sym} 500 230 0 0 {name=l14 lab=ng}
T {rf2 about 1.2 kohm: input near 400 ohm; 96 um2 for matching; fb is tied to out2 at the top} 520 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 370 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} 500 430 0 0 {name=l16 lab=vbp2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l17 lab=vss}
T {about 20 kohm from vbp2} 520 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 200 0 0 {name=RL W=8 L=17 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l18 lab=out2}
C {devices/lab_pin.sym} 800 230 0 0 {name=l19 lab=nl}
T {load about 100 ohm sets the stage gain near 1.35; 136 um2, so its mismatch no longer spreads the gain} 820 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l100 lab=nl}
C {devices/lab_pin.sym} 800 430 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l102 lab=nl}
C {devices/lab_pin.sym} 900 430 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CL3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l104 lab=nl}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CL4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l106 lab=nl}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l107 lab=vss}
T {4 x 1.8 pf: load stays resistive down to 0.4 ghz} 820 450 0 0 0.2 0.2 {}
