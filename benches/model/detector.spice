* detector for the model fit: test mode, out_a selected, a 900 mhz tone of
* 80 mv at out_a from 50 ns, out_b and out_c idle, read by the tester's voltmeter

.param tone_amplitude=80m tone_on=50n test=0

vsup vdd 0 {vdd}
xbias vbn vbp vbp2 vdd 0 lna_bias
vsel_a sel_a 0 {test*vdd}
vsel_b sel_b 0 0
vsel_c sel_c 0 0
vdet_on det_on 0 {test*vdd}
vdet_on_b det_on_b 0 {(1-test)*vdd}
xdetector out_a out_b out_c sel_a sel_b sel_c det_on det_on_b vbn det_out vdd 0 lna_detector

* outputs behind the follower's output resistance, with their mixer loads
btone tone 0 v = {tone_amplitude} * sin(2*pi*900e6*time) * (time > tone_on ? 1 : 0)
rbuffer_a tone out_a 120
rmixer_a out_a 0 1k
cmixer_a out_a 0 400f
rbuffer_b out_b 0 120
rmixer_b out_b 0 1k
cmixer_b out_b 0 400f
rbuffer_c out_c 0 120
rmixer_c out_c 0 1k
cmixer_c out_c 0 400f
rmeter det_out 0 10meg
cmeter det_out 0 10p

.control
set num_threads=1
op
let idd = -i(vsup)
write detector_idle_op.raw idd v(det_out)

alterparam test=1
reset
op
let idd = -i(vsup)
write detector_op.raw idd v(det_out)
tran 10p 350n 0 10p
write detector_tone.raw v(tone) v(out_a) v(det_out)
.endc
