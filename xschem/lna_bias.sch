v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias reference: weak-inversion beta multiplier with start-up, mirrored to vbn, vbp and vbp2} 0 -300 0 0 0.4 0.4 {}
C {devices/opin.sym} 0 -200 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 0 -120 0 0 {name=p3 lab=vbp2}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vss}
T {core} 200 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=na}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {1:1 mirror, long l for matching} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP2 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 W=50 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=na}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=na}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {w/l = 100 at 25 ua: weak inversion, so the current goes as t/r} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN2A W=200 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14 lab=na}
C {devices/lab_pin.sym} 520 430 0 1 {name=l15 lab=nr}
C {devices/lab_pin.sym} 520 400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2B W=200 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 820 430 0 1 {name=l19 lab=nr}
C {devices/lab_pin.sym} 820 400 0 1 {name=l20 lab=vss}
T {mn2a and mn2b: k = 8} 840 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l21 lab=nr}
C {devices/lab_pin.sym} 500 630 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l23 lab=vss}
T {about 3 kohm for 25 ua; narrowest width has the smallest corner spread} 520 620 0 0 0.2 0.2 {}
T {start-up} 1100 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l26 lab=ns}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l27 lab=vdd}
T {weak pull-up, under 1 ua} 1140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l28 lab=ns}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l29 lab=na}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l31 lab=vss}
T {pulls ns low once the core runs} 1140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l32 lab=nb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l33 lab=ns}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l34 lab=na}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l35 lab=vss}
T {kicks nb down and na up while ns is high} 1440 420 0 0 0.2 0.2 {}
T {outputs} 200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP3 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 220 800 0 1 {name=l39 lab=vdd}
T {4 x mp2: 100 ua} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l43 lab=vss}
T {vbn unit, 10/1 at 100 ua} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MN4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP4 W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 520 830 0 1 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 520 800 0 1 {name=l51 lab=vdd}
T {vbp unit for stage 1, same l as its pmos} 540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l52 lab=vbp2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MP5 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l57 lab=vbp2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l58 lab=vbp2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l59 lab=vdd}
T {vbp2 unit for stage 2, 20/0.15: low vov for the out2 swing} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l63 lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CP2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l65 lab=vbp2}
T {0.8 pf decoupling on each bias line} 1100 850 0 0 0.2 0.2 {}
