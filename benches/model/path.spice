* one output path for the model fit: second stage, follower, switch and mixer
* input, out1 driven from the output resistance of stage 1

.param tone_amplitude=0 polarity=1 onset=30n off_level=0

vsup vdd 0 {vdd}
voff off 0 {off_level*vdd}
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage2 out1 out2 out2 vbp2 vdd 0 lna_stage2
xbuffer out2 gate vdrain out 0 lna_buffer
xmodesw off vdrain gate out vdd 0 lna_modesw
rmixer out 0 1k
cmixer out 0 400f

vac vs tones dc 0 ac 1
btone1 tones tone2 v = {polarity*tone_amplitude} * sin(2*pi*800e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
btone2 tone2 0 v = {polarity*tone_amplitude} * sin(2*pi*900e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
rsrc vs out1 120

.control
set num_threads=1
op
let idd = -i(vsup)
write path_op.raw idd v(out)

ac dec 40 10meg 10g
write path_ac.raw v(out1) v(out)

* the tone at out1 that -45 dbm per tone gives at the input
alterparam tone_amplitude=15m
reset
tran 5p 70n 49.9n 5p
write path_tone.raw v(out1) v(out)
alterparam polarity=-1
reset
tran 5p 70n 49.9n 5p
write path_tone_inverted.raw v(out1) v(out)

* switched off
alterparam tone_amplitude=0
alterparam polarity=1
alterparam off_level=1
reset
op
let idd = -i(vsup)
write path_off_op.raw idd v(out)
ac dec 40 10meg 10g
write path_off_ac.raw v(out1) v(out)
.endc
