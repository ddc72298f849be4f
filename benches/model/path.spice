* one output path for the isolation and current of the model: second stage,
* follower, switch, mixer input and the idle detector behind the supply package
* and decoupling, out1 driven from the output resistance of stage 1

.param off_level=0

vsup vsup 0 {vdd}
lsup vsup vpackage 1n
rsup vpackage vdd 0.5
xdecap vdd 0 lna_decap
voff off 0 {off_level*vdd}
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage2 out1 out2 out2 vbp2 vdd 0 lna_stage2
xbuffer out2 gate vdrain src out 0 lna_buffer
xmodesw off vdrain src vdd 0 lna_modesw
rmixer out 0 1k
cmixer out 0 400f
vsel sel 0 0
vdet_on det_on 0 0
vdet_on_b det_on_b 0 {vdd}
xdetector out idle_b idle_c sel sel sel det_on det_on_b vbn det_out vdd 0 lna_detector
ridle_b idle_b 0 1k
cidle_b idle_b 0 400f
ridle_c idle_c 0 1k
cidle_c idle_c 0 400f
rmeter det_out 0 10meg
cmeter det_out 0 10p

vac vs 0 dc 0 ac 1
rsrc vs out1 120

.control
set num_threads=1
op
let idd = -i(vsup)
write path_op.raw idd v(out)

ac dec 40 10meg 10g
write path_ac.raw v(out1) v(out)

* switched off
alterparam off_level=1
reset
op
let idd = -i(vsup)
write path_off_op.raw idd v(out)
ac dec 40 10meg 10g
write path_off_ac.raw v(out1) v(out)
.endc
