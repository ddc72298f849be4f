v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output buffer: ac-coupled nmos follower into the mixer input} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=out2}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=vdrain}
C {devices/opin.sym} 0 -80 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 -40 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=out2}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=gate}
T {0.8 pf: ten times the follower gate} 220 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l3 lab=vdrain}
C {devices/lab_pin.sym} 500 130 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 480 100 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R2 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 500 280 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 250 0 0 {name=l8 lab=vss}
T {gate at 0.83 of the switched supply: follower and sink keep headroom at 1.62 v} 520 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MF W=40 L=0.3 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=vdrain}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {gm near 6 ms for a gain of 0.7 into 1 kohm; l = 0.3 against flicker noise} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MS W=50 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l16 lab=vss}
T {5 x the vbn unit: 0.5 ma, so the follower current swings little on the 400 ff load} 240 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 800 430 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 900 400 0 0 {name=CW2 value=5f m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l19 lab=gate}
C {devices/lab_pin.sym} 900 430 0 0 {name=l20 lab=vss}
T {wire load estimate} 800 450 0 0 0.2 0.2 {}
