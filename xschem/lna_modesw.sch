v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output mode switch: series pmos in the buffer supply, nmos shunts on its drain and on the follower source} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=off}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=vdrain}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=src}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MSW W=120 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=off}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vdrain}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {about 31 ohm on: 41 mv drop at 1.3 ma (tt), 51 mv at ss, -40 c (36 and 46 mv as drawn)} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l5 lab=vdrain}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 lab=off}
C {devices/lab_pin.sym} 220 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l8 lab=vss}
T {holds the switched supply at vss, so the off follower's gate sits at vss through its divider rather than floating on leakage. about 1 kohm at tt, which keeps vdrain at 2.2 mv against the 2.3 ua that the pfet leaks at ff_hot} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MO W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l9 lab=src}
C {devices/lab_pin.sym} 180 600 0 0 {name=l10 lab=off}
C {devices/lab_pin.sym} 220 630 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l12 lab=vss}
T {grounds the off follower's source, about 38 ohm at tt (32 ohm as drawn), for 39 db of isolation at ff_hot. on the source, where the on follower holds its level, the drain junction stays reverse biased; on the output pin it sat at 0 v and its diode bent the im3 of the hot corners. 48 um cost 0.14 db more iip3 at ss_hot} 240 620 0 0 0.2 0.2 {}
