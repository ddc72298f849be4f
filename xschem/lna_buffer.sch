v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output buffer: nmos follower, ac-coupled in and out, resistor sink} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=out2}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=vdrain}
C {devices/iopin.sym} 0 -100 0 0 {name=p3s lab=src}
C {devices/opin.sym} 0 -80 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=out2}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=gate}
T {1.6 pf, about eight times the follower gate} 220 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l3 lab=vdrain}
C {devices/lab_pin.sym} 500 130 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 480 100 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R2 W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 500 280 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 250 0 0 {name=l8 lab=vss}
T {gate at 0.96 of the switched supply: with the longer sink the current holds at 1.62 v and rises less at 1.8 v} 520 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MF W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=vdrain}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=src}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {l = 0.15: more gm per ma than 0.3, and the 1/f term stays small at 120 um} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 600 0 0 {name=RS W=4 L=64 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 200 630 0 0 {name=l14 lab=vss}
T {sink about 770 ohm, quieter per milliampere than a mos sink. with the 0.96 gate divider it keeps the current at 1.62 v and takes less at 1.8 v} 220 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CO1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 500 630 0 0 {name=l16 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CO2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 600 630 0 0 {name=l18 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CO3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 700 630 0 0 {name=l20 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CO4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 800 630 0 0 {name=l22 lab=src}
T {output coupling, 4 x 1.8 pf: the follower bias does not depend on the dc return of the load; bottom plates on src} 500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l25 lab=vss}
T {18 kohm: dc level of out when the load is ac-coupled} 1020 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 400 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l27 lab=vss}
C {devices/capa.sym} 1300 400 0 0 {name=CW2 value=5f m=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l28 lab=gate}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l29 lab=vss}
C {devices/capa.sym} 1400 400 0 0 {name=CW3 value=65f m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l30 lab=src}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l31 lab=vss}
T {wire load estimate, cw3 the coupling bottom plates} 1200 450 0 0 0.2 0.2 {}
