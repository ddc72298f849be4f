* the model in the same surroundings: every mode as in top.spice, then outputs a
* and b with the two tones of the twotone bench; the bench adds the .model card

.param en_a=1 en_b=0 en_c=0 tone_emf=0 polarity=1 onset=30n
vsup vsup 0 {vdd}
vac vs tones dc 0 ac 1
btone1 tones tone2 v = {polarity*tone_emf} * sin(2*pi*800e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
btone2 tone2 0 v = {polarity*tone_emf} * sin(2*pi*900e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}
rsrc vs rf_in 50
ndut rf_in out_a out_b out_c det_out en_a en_b en_c test_en det_sel0 det_sel1 vdd 0 lna_fitted

.control
set num_threads=1
ac lin 7 400meg 1g
write model_a.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 7 400meg 1g
write model_b.raw v(out_a) v(out_b) v(out_c)
alterparam en_b=0
alterparam en_c=1
reset
ac lin 7 400meg 1g
write model_c.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=1
alterparam en_b=1
alterparam en_c=0
reset
ac lin 7 400meg 1g
write model_ab.raw v(out_a) v(out_b) v(out_c)
alterparam en_b=0
alterparam en_c=1
reset
ac lin 7 400meg 1g
write model_ac.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 7 400meg 1g
write model_bc.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=1
reset
ac lin 7 400meg 1g
write model_abc.raw v(out_a) v(out_b) v(out_c)

alterparam en_c=0
alterparam tone_emf={sqrt(0.4*10**(-45/10))}
reset
tran 5p 60n 49.9n 5p
write model_twotone.raw v(vs) v(out_a) v(out_b)
alterparam polarity=-1
reset
tran 5p 60n 49.9n 5p
write model_twotone_inverted.raw v(vs) v(out_a) v(out_b)
.endc
