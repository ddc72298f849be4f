* two-tone run shared by the twotone benches, which set en_a, en_b and en_c
* the tones rise over a raised-cosine onset, so the coupling networks are not
* kicked by a step of the tone slope at t = 0
vsup vsup 0 {vdd}
btone1 vs vs2 v = {polarity*sqrt(0.4*10**(tone_dbm/10))} * sin(2*pi*800e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
btone2 vs2 0 v = {polarity*sqrt(0.4*10**(tone_dbm/10))} * sin(2*pi*900e6*time) * (time < onset ? 0.5*(1 - cos(pi*time/onset)) : 1)
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vs) v(out_a) v(out_b) v(out_c)

.control
* each level runs twice with the tones inverted; the post keeps half the
* difference, which drops the even-order products and the settling of the
* bias networks (3.4 pf and 20 kohm at the stage-1 pfet gate) that at -55 dbm
* still leak into the im3 bins. ngspice keeps only the points at or after
* tstart, so each record starts 0.1 ns ahead of its window at 50 ns. the window
* is one 10 ns period, because the tones and the im3 products all lie on its
* 100 mhz grid. the window must not start earlier and the step must stay at 5 ps
* (doc/notes/bench-time.md).
tran 5p 60n 49.9n 5p
write twotone.raw v(vs) v(out_a) v(out_b) v(out_c)
rusage trantime tranpoints traniter

alterparam polarity=-1
reset
tran 5p 60n 49.9n 5p
write twotone_inverted.raw v(vs) v(out_a) v(out_b) v(out_c)
rusage trantime tranpoints traniter

* at -30 dbm, and at -40 dbm in some samples at ss_cold, a fifth-order term
* still cancels part of the im3 products, so the intercept is taken at -45 dbm
* and checked 10 db lower
alterparam tone_dbm=-55
alterparam polarity=1
reset
tran 5p 60n 49.9n 5p
write twotone_low.raw v(vs) v(out_a) v(out_b) v(out_c)
rusage trantime tranpoints traniter

alterparam polarity=-1
reset
tran 5p 60n 49.9n 5p
write twotone_low_inverted.raw v(vs) v(out_a) v(out_b) v(out_c)
rusage trantime tranpoints traniter
.endc
