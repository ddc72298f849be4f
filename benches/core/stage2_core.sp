stage2_core: mid-band gain of the drawn second stage into the follower input

* vbp2 from a mirror unit of lna_bias at its typical current
xref vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
iref vbp2 0 106u
vsup vdd 0 {vdd}
xstage2 out1 out2 out2 vbp2 vdd 0 lna_stage2

* out1 as driven by stage 1, follower input as 0.1 pF
vs vs 0 dc 0 ac 1
rsrc vs out1 120
cfollower out2 0 100f

.control
ac lin 1 0.7g 0.7g
let stage2_gain = mag(v(out2)/v(out1))
print stage2_gain
.endc
.end
