detector: test-mode reading of each output, tone off and then -30 dbm at 900 mhz
.param source_noisy=1 en_a=1 en_b=0 en_c=0 det_sel0=0 det_sel1=0 tone_on=20n
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 sin(0 20m 900meg {tone_on})
vtone tone 0 pwl(0 0 {tone_on} 0 {tone_on+10p} 1)
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 0
vctl_det_sel0 ctl_det_sel0_n 0 {vdd*(1-det_sel0)}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd*(1-det_sel1)}

.save v(vs) v(out_a) v(out_b) v(det_out) v(tone)

.control
* single-output modes, so a crossed or stuck selection reads the off output
* the run starts from its operating point, where det_out already rests, so the
* tone-off reading needs only the 20 ns window before the tone. after 230 ns of
* tone the reading lies within 0.3% of its value after 300 ns (ss_hot settles
* slowest), and the step stays at 10 ps, because 12.5 ps lowers the tt reading
* by 0.3% (doc/notes/bench-time.md)
tran 10p 250n 0 10p
write detector_a.raw v(vs) v(out_a) v(out_b) v(det_out) v(tone)
rusage trantime tranpoints traniter

alterparam en_a=0
alterparam en_b=1
alterparam det_sel0=1
reset
tran 10p 250n 0 10p
write detector_b.raw v(vs) v(out_a) v(out_b) v(det_out) v(tone)
rusage trantime tranpoints traniter
.endc
.end
