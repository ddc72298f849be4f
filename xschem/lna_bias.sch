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
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=na}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {1:1 mirror, 32/2 in 4 fingers: four times the area of 16/1 for a smaller ratio error} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP2 W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=na}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=na}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {w/l = 100 at 25 ua: weak inversion, so the current goes as t/r; 100/1 for four times the area of 50/0.5} 240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN2A W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l14 lab=na}
C {devices/lab_pin.sym} 520 430 0 1 {name=l15 lab=nr}
C {devices/lab_pin.sym} 520 400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2B W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 820 430 0 1 {name=l19 lab=nr}
C {devices/lab_pin.sym} 820 400 0 1 {name=l20 lab=vss}
T {mn2a and mn2b: k = 8, each 400/1 in 40 fingers of the mn1 finger} 840 420 0 0 0.2 0.2 {}
T {reference resistor} 1900 100 0 0 0.3 0.3 {}
T {about 3 kohm for 25 ua from 16 units of 0.35 x 2.1 um, 4 in series by 4 in parallel:
the value of one unit at a quarter of its mismatch. the narrowest width has the smallest
corner spread, and 2.1 um sets the dual-mode power at ff with low passives} 1900 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=R1 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=lr1t lab=nr}
C {devices/lab_pin.sym} 1900 230 0 0 {name=lr1b lab=nr1_1}
C {devices/lab_pin.sym} 1880 200 0 0 {name=lr1s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 340 0 0 {name=R2 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 310 0 0 {name=lr2t lab=nr1_1}
C {devices/lab_pin.sym} 1900 370 0 0 {name=lr2b lab=nr1_2}
C {devices/lab_pin.sym} 1880 340 0 0 {name=lr2s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 480 0 0 {name=R3 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=lr3t lab=nr1_2}
C {devices/lab_pin.sym} 1900 510 0 0 {name=lr3b lab=nr1_3}
C {devices/lab_pin.sym} 1880 480 0 0 {name=lr3s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 620 0 0 {name=R4 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 590 0 0 {name=lr4t lab=nr1_3}
C {devices/lab_pin.sym} 1900 650 0 0 {name=lr4b lab=vss}
C {devices/lab_pin.sym} 1880 620 0 0 {name=lr4s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 200 0 0 {name=R5 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 170 0 0 {name=lr5t lab=nr}
C {devices/lab_pin.sym} 2060 230 0 0 {name=lr5b lab=nr2_1}
C {devices/lab_pin.sym} 2040 200 0 0 {name=lr5s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 340 0 0 {name=R6 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 310 0 0 {name=lr6t lab=nr2_1}
C {devices/lab_pin.sym} 2060 370 0 0 {name=lr6b lab=nr2_2}
C {devices/lab_pin.sym} 2040 340 0 0 {name=lr6s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 480 0 0 {name=R7 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 450 0 0 {name=lr7t lab=nr2_2}
C {devices/lab_pin.sym} 2060 510 0 0 {name=lr7b lab=nr2_3}
C {devices/lab_pin.sym} 2040 480 0 0 {name=lr7s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 620 0 0 {name=R8 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 590 0 0 {name=lr8t lab=nr2_3}
C {devices/lab_pin.sym} 2060 650 0 0 {name=lr8b lab=vss}
C {devices/lab_pin.sym} 2040 620 0 0 {name=lr8s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 200 0 0 {name=R9 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 170 0 0 {name=lr9t lab=nr}
C {devices/lab_pin.sym} 2220 230 0 0 {name=lr9b lab=nr3_1}
C {devices/lab_pin.sym} 2200 200 0 0 {name=lr9s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 340 0 0 {name=R10 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 310 0 0 {name=lr10t lab=nr3_1}
C {devices/lab_pin.sym} 2220 370 0 0 {name=lr10b lab=nr3_2}
C {devices/lab_pin.sym} 2200 340 0 0 {name=lr10s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 480 0 0 {name=R11 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 450 0 0 {name=lr11t lab=nr3_2}
C {devices/lab_pin.sym} 2220 510 0 0 {name=lr11b lab=nr3_3}
C {devices/lab_pin.sym} 2200 480 0 0 {name=lr11s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 620 0 0 {name=R12 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 590 0 0 {name=lr12t lab=nr3_3}
C {devices/lab_pin.sym} 2220 650 0 0 {name=lr12b lab=vss}
C {devices/lab_pin.sym} 2200 620 0 0 {name=lr12s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 200 0 0 {name=R13 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 170 0 0 {name=lr13t lab=nr}
C {devices/lab_pin.sym} 2380 230 0 0 {name=lr13b lab=nr4_1}
C {devices/lab_pin.sym} 2360 200 0 0 {name=lr13s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 340 0 0 {name=R14 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 310 0 0 {name=lr14t lab=nr4_1}
C {devices/lab_pin.sym} 2380 370 0 0 {name=lr14b lab=nr4_2}
C {devices/lab_pin.sym} 2360 340 0 0 {name=lr14s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 480 0 0 {name=R15 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 450 0 0 {name=lr15t lab=nr4_2}
C {devices/lab_pin.sym} 2380 510 0 0 {name=lr15b lab=nr4_3}
C {devices/lab_pin.sym} 2360 480 0 0 {name=lr15s lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 620 0 0 {name=R16 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 590 0 0 {name=lr16t lab=nr4_3}
C {devices/lab_pin.sym} 2380 650 0 0 {name=lr16b lab=vss}
C {devices/lab_pin.sym} 2360 620 0 0 {name=lr16s lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP3 W=128 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 220 800 0 1 {name=l39 lab=vdd}
T {4 x mp2: 100 ua, same l and finger as mp2} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l43 lab=vss}
T {vbn unit, 10/1 at 100 ua; l = 1 like the detector sink it feeds} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MN4 W=9.4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l47 lab=vss}
T {9.4/1: stage 1 6% below a copy of mn3, for the dual-mode power at ff, 1.8 v, 27 c} 540 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP4 W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 520 830 0 1 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 520 800 0 1 {name=l51 lab=vdd}
T {vbp unit for stage 1, one 5/0.2 finger like its pmos; each further unit would cost 0.1 ma} 540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN5 W=23 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l52 lab=vbp2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MP5 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l57 lab=vbp2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l58 lab=vbp2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l59 lab=vdd}
T {vbp2 unit for stage 2, 4 fingers of the 10/0.15 stage-2 finger at 230 ua: low vov for the out2 swing, half the mismatch of one 20/0.15 unit, and about 10% more stage-2 current for the intercept at ss_cold} 840 820 0 0 0.2 0.2 {}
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
