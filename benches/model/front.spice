* amplifier for the model fit: bias, stage 1 and the three paths behind the supply
* package and decoupling, each output loaded by its mixer input and the idle
* detector, mode levels set directly in place of the decoder. The two-tone
* records hold the tones at out1 and the products at the outputs, because in
* dual mode both second stages put their own products back onto out1.

.param off_a=0 off_b=0 off_c=1 tone_emf=0 polarity=1 onset=30n

vsup vsup 0 {vdd}
lsup vsup vpackage 1n
rsup vpackage vdd 0.5
xdecap vdd 0 lna_decap
voff_a off_a 0 {off_a*vdd}
voff_b off_b 0 {off_b*vdd}
voff_c off_c 0 {off_c*vdd}
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage1 rf_in out1 out1 vbp vdd 0 lna_stage1
xstage2a out1 out2a out2a vbp2 vdd 0 lna_stage2
xstage2b out1 out2b out2b vbp2 vdd 0 lna_stage2
xbuffera out2a gate_a vdrain_a src_a out_a 0 lna_buffer
xmodesw_a off_a vdrain_a src_a vdd 0 lna_modesw
xbufferb out2b gate_b vdrain_b src_b out_b 0 lna_buffer
xmodesw_b off_b vdrain_b src_b vdd 0 lna_modesw
xbufferc out2b gate_c vdrain_c src_c out_c 0 lna_buffer
xmodesw_c off_c vdrain_c src_c vdd 0 lna_modesw
rmixer_a out_a 0 1k
cmixer_a out_a 0 400f
rmixer_b out_b 0 1k
cmixer_b out_b 0 400f
rmixer_c out_c 0 1k
cmixer_c out_c 0 400f

* detector off
vsel sel 0 0
vdet_on det_on 0 0
vdet_on_b det_on_b 0 {vdd}
xdetector out_a out_b out_c sel sel sel det_on det_on_b vbn det_out vdd 0 lna_detector
rmeter det_out 0 10meg
cmeter det_out 0 10p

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

* outputs a and b
ac dec 40 10meg 10g
write front_ac.raw v(rf_in) i(vmeter) v(out1) v(out_a) v(out_b)

* output a alone
alterparam off_b=1
reset
ac dec 40 10meg 10g
write front_single_ac.raw v(rf_in) i(vmeter) v(out1) v(out_a) v(out_b)

* output b alone, then b and c on the shared second stage
alterparam off_a=1
alterparam off_b=0
reset
ac dec 40 10meg 10g
write front_single_b_ac.raw v(out1) v(out_b)
alterparam off_c=0
reset
ac dec 40 10meg 10g
write front_shared_ac.raw v(out1) v(out_b) v(out_c)

* outputs a and b, tones as in the twotone bench at -45 dbm, both polarities;
* records start 0.1 ns ahead of the one-period window at 50 ns
alterparam off_a=0
alterparam off_c=1
alterparam tone_emf={sqrt(0.4*10**(-45/10))}
reset
save v(out1) v(out_a) v(out_b)
tran 5p 60n 49.9n 5p
write front_tone.raw v(out1) v(out_a) v(out_b)
alterparam polarity=-1
reset
tran 5p 60n 49.9n 5p
write front_tone_inverted.raw v(out1) v(out_a) v(out_b)
.endc
