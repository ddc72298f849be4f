* a six-finger nfet and a two-finger pfet in the form of Magic's extraction, written for tests/test_merge_fingers.py
.subckt six_fingers in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X5 vss in out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.25
X6 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X7 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X8 out vss sky130_fd_pr__res_generic_po w=3 l=39
Cw0 in out 1.2e-15
Cw1 out vss 3.4e-15
.ends six_fingers
