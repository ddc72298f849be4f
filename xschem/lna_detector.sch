v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output a follower} -60 -620 0 0 0.3 0.3 {}
T {output b follower} 340 -620 0 0 0.3 0.3 {}
T {hold and sink} 760 -620 0 0 0.3 0.3 {}
T {test pin switch} 1140 -620 0 0 0.3 0.3 {}
T {wire load estimate} -60 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=in_b}
C {devices/ipin.sym} -300 -500 0 0 {name=p2c lab=in_c}
C {devices/ipin.sym} -300 -480 0 0 {name=p3 lab=sel_a}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=sel_b}
C {devices/ipin.sym} -300 -420 0 0 {name=p4c lab=sel_c}
C {devices/ipin.sym} -300 -400 0 0 {name=p5 lab=det_on}
C {devices/ipin.sym} -300 -360 0 0 {name=p6 lab=det_on_b}
C {devices/ipin.sym} -300 -320 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -320 -280 0 0 {name=p8 lab=det_out}
C {devices/iopin.sym} -320 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -320 -200 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -520 0 0 {name=C1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
T {about 20x gate cap: the mim corner moves the ratio by 0.06 db; bottom plate on the output} 30 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -550 0 0 {name=l1 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l2 sig_type=std_logic lab=in_a}
C {sky130_fd_pr/res_high_po.sym} 0 -340 0 0 {name=R1 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
T {50k, isolates gate from bias} 30 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l3 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l4 sig_type=std_logic lab=bias_a}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -440 0 0 {name=M1
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {near weak inversion, small gate cap} 210 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l6 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l8 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 200 -440 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -520 0 0 {name=C2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
T {about 20x gate cap: the mim corner moves the ratio by 0.06 db; bottom plate on the output} 430 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l10 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l11 sig_type=std_logic lab=in_b}
C {sky130_fd_pr/res_high_po.sym} 400 -340 0 0 {name=R2 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
T {50k, isolates gate from bias} 430 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l12 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 400 -310 0 0 {name=l13 sig_type=std_logic lab=bias_b}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -440 0 0 {name=M2
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {near weak inversion, small gate cap} 610 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -440 0 0 {name=l15 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -440 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {2 pf, settling against ripple} 830 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 -410 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -440 0 0 {name=M3
W=2.2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {18 ua sink, settles into the 10 pf meter} 990 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l23 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -320 0 0 {name=M4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {sink off outside test} 990 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -320 0 0 {name=l25 sig_type=std_logic lab=det_on}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l26 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 980 -290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=M5
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {hold sits low, nfet carries it} 1230 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l29 sig_type=std_logic lab=det_on}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l30 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l31 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {completes the gate, small} 1230 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l33 sig_type=std_logic lab=det_on_b}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l34 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l35 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 -120 0 0 {name=Cwire_in_a m=1 value=11f}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l37 sig_type=std_logic lab=in_a}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 -120 0 0 {name=Cwire_in_b m=1 value=11f}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l39 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 -120 0 0 {name=Cwire_gate_a m=1 value=2f}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l41 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 -120 0 0 {name=Cwire_gate_b m=1 value=2f}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l43 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -120 0 0 {name=Cwire_hold m=1 value=5f}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l45 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -120 0 0 {name=Cwire_det_out m=1 value=10f}
C {devices/capa.sym} 720 -120 0 0 {name=Cwire_bias_a m=1 value=2f}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l63 sig_type=std_logic lab=bias_a}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 -120 0 0 {name=Cwire_bias_b m=1 value=2f}
C {devices/lab_pin.sym} 840 -150 0 0 {name=l65 sig_type=std_logic lab=bias_b}
C {devices/lab_pin.sym} 840 -90 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l47 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l48 sig_type=std_logic lab=vss}
T {gate bias from sel_a} -60 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -780 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {200k, fast gate bias at entry} 30 -820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -810 0 0 {name=l49 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l50 sig_type=std_logic lab=bias_a}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -700 0 0 {name=M7
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two diodes in weak inversion: the tone-off level follows the threshold, not the resistor corner} 210 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l52 sig_type=std_logic lab=bias_a}
C {devices/lab_pin.sym} 200 -730 0 1 {name=l53 sig_type=std_logic lab=bias_a}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l54 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 200 -700 0 1 {name=l55 sig_type=std_logic lab=vss}
T {gate bias from sel_b} 340 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -780 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {200k, fast gate bias at entry} 430 -820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -810 0 0 {name=l56 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 400 -750 0 0 {name=l57 sig_type=std_logic lab=bias_b}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -700 0 0 {name=M8
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two diodes in weak inversion: the tone-off level follows the threshold, not the resistor corner} 610 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l59 sig_type=std_logic lab=bias_b}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l60 sig_type=std_logic lab=bias_b}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l61 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 600 -700 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -600 0 0 {name=M9
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l54g sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l54d sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l54s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l54b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -600 0 0 {name=M10
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l61g sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l61d sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l61s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -600 0 1 {name=l61b sig_type=std_logic lab=vss}
T {output c follower} 340 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C4 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
T {about 20x gate cap: the mim corner moves the ratio by 0.06 db; bottom plate on the output} 430 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 450 0 0 {name=l10c sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 400 510 0 0 {name=l11c sig_type=std_logic lab=in_c}
C {sky130_fd_pr/res_high_po.sym} 400 660 0 0 {name=R5 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
T {50k, isolates gate from bias} 430 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 630 0 0 {name=l12c sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 400 690 0 0 {name=l13c sig_type=std_logic lab=bias_c}
C {devices/lab_pin.sym} 380 660 0 0 {name=l14c sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=M11
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {near weak inversion, small gate cap} 610 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 560 0 0 {name=l15c sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 600 530 0 1 {name=l16c sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 590 0 1 {name=l17c sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 560 0 1 {name=l18c sig_type=std_logic lab=vss}
T {gate bias from sel_c} 340 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {200k, fast gate bias at entry} 430 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 190 0 0 {name=l56c sig_type=std_logic lab=sel_c}
C {devices/lab_pin.sym} 400 250 0 0 {name=l57c sig_type=std_logic lab=bias_c}
C {devices/lab_pin.sym} 380 220 0 0 {name=l58c sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 300 0 0 {name=M12
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two diodes in weak inversion: the tone-off level follows the threshold, not the resistor corner} 610 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 300 0 0 {name=l59c sig_type=std_logic lab=bias_c}
C {devices/lab_pin.sym} 600 270 0 1 {name=l60c sig_type=std_logic lab=bias_c}
C {devices/lab_pin.sym} 600 330 0 1 {name=l61c sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 600 300 0 1 {name=l62c sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=M13
W=30
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 400 0 0 {name=l61gc sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 600 370 0 1 {name=l61dc sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 600 430 0 1 {name=l61sc sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 400 0 1 {name=l61bc sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 780 0 0 {name=Cwire_in_c m=1 value=11f}
C {devices/lab_pin.sym} 120 750 0 0 {name=l39c sig_type=std_logic lab=in_c}
C {devices/capa.sym} 360 780 0 0 {name=Cwire_gate_c m=1 value=2f}
C {devices/lab_pin.sym} 360 750 0 0 {name=l43c sig_type=std_logic lab=gate_c}
C {devices/capa.sym} 840 780 0 0 {name=Cwire_bias_c m=1 value=2f}
C {devices/lab_pin.sym} 840 750 0 0 {name=l65c sig_type=std_logic lab=bias_c}
C {devices/lab_pin.sym} 120 810 0 0 {name=lvss120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 810 0 0 {name=lvss360 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 810 0 0 {name=lvss840 sig_type=std_logic lab=vss}
