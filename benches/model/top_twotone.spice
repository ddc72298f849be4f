* the transistor reference for the intercept: lna_top with outputs a and b, tones
* at 800 and 900 mhz of -45 dbm each as in the twotone bench, both polarities

.param source_noisy=1
.param tone_dbm=-45 polarity=1 onset=30n
vsup vsup 0 {vdd}
btone1 vs vs2 v = {polarity*sqrt(0.4*10**(tone_dbm/10))} * sin(2*pi*800e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
btone2 vs2 0 v = {polarity*sqrt(0.4*10**(tone_dbm/10))} * sin(2*pi*900e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_en_c ctl_en_c_n 0 {vdd}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vs) v(out_a) v(out_b)

.control
set num_threads=1
* records start 0.1 ns ahead of the one-period window at 50 ns
tran 5p 60n 49.9n 5p
write top_twotone.raw v(vs) v(out_a) v(out_b)
alterparam polarity=-1
reset
tran 5p 60n 49.9n 5p
write top_twotone_inverted.raw v(vs) v(out_a) v(out_b)
.endc
