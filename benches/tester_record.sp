tester_record: the seven settings of the production test, each tone off and then -30 dbm at 900 mhz
.param source_noisy=1 en_a=1 en_b=0 en_c=0 det_sel1=0 det_sel0=0 tone_on=20n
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

.save v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)

.control
* each setting from its own operating point, with the windows of the detector bench
tran 10p 250n 0 10p
write tester_10000.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_a=0
alterparam en_b=1
alterparam det_sel0=1
reset
tran 10p 250n 0 10p
write tester_01001.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_b=0
alterparam en_c=1
alterparam det_sel1=1
alterparam det_sel0=0
reset
tran 10p 250n 0 10p
write tester_00110.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_b=1
alterparam det_sel1=0
reset
tran 10p 250n 0 10p
write tester_01100.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_a=1
alterparam en_b=0
alterparam det_sel0=1
reset
tran 10p 250n 0 10p
write tester_10101.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_b=1
alterparam en_c=0
alterparam det_sel1=1
alterparam det_sel0=0
reset
tran 10p 250n 0 10p
write tester_11010.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
destroy all

alterparam en_c=1
alterparam det_sel0=1
reset
tran 10p 250n 0 10p
write tester_11111.raw v(vs) v(out_a) v(out_b) v(out_c) v(det_out) v(tone)
let unused_det_out_v = mean(v(det_out))
print unused_det_out_v
.endc
.end
