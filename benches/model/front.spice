* front end for the model fit: bias, stage 1 and both second stages, each
* second stage loaded by its follower and mixer input

.param tone_emf=0 polarity=1 onset=30n off_b=0

vsup vdd 0 {vdd}
voff off 0 0
voff_b off_b 0 {off_b*vdd}
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage1 rf_in out1 out1 vbp vdd 0 lna_stage1
xstage2a out1 out2a out2a vbp2 vdd 0 lna_stage2
xstage2b out1 out2b out2b vbp2 vdd 0 lna_stage2
xbuffera out2a gate_a vdrain_a out_a 0 lna_buffer
xmodesw_a off vdrain_a gate_a out_a vdd 0 lna_modesw
xbufferb out2b gate_b vdrain_b out_b 0 lna_buffer
xmodesw_b off_b vdrain_b gate_b out_b vdd 0 lna_modesw
rmixer_a out_a 0 1k
cmixer_a out_a 0 400f
rmixer_b out_b 0 1k
cmixer_b out_b 0 400f

* 50 ohm source behind the pad, ac and two tones in series
vac vs tones dc 0 ac 1
btone1 tones tone2 v = {polarity*tone_emf} * sin(2*pi*800e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
btone2 tone2 0 v = {polarity*tone_emf} * sin(2*pi*900e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
rsrc vs pad 50
cpad pad 0 200f
vmeter pad rf_in 0

.control
set num_threads=1
op
let idd = -i(vsup)
write front_op.raw idd

ac dec 40 10meg 10g
write front_ac.raw v(rf_in) i(vmeter) v(out1)

* output a alone
alterparam off_b=1
reset
ac dec 40 10meg 10g
write front_single_ac.raw v(rf_in) i(vmeter) v(out1)
alterparam off_b=0

* tones as in the twotone bench at -45 dbm, both polarities; records start 0.1 ns
* ahead of the whole-period window at 50 ns
alterparam tone_emf={sqrt(0.4*10**(-45/10))}
reset
tran 5p 70n 49.9n 5p
write front_tone.raw v(vs) v(rf_in) v(out1)
alterparam polarity=-1
reset
tran 5p 70n 49.9n 5p
write front_tone_inverted.raw v(vs) v(rf_in) v(out1)
.endc
