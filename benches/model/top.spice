* the transistor reference: lna_top in its testbench surroundings in every mode,
* outputs a, b and c alone, each pair, then all three

.param en_a=1 en_b=0 en_c=0 source_noisy=1
vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(out_a) v(out_b) v(out_c)

.control
set num_threads=1
ac lin 7 400meg 1g
write top_a.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 7 400meg 1g
write top_b.raw v(out_a) v(out_b) v(out_c)
alterparam en_b=0
alterparam en_c=1
reset
ac lin 7 400meg 1g
write top_c.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=1
alterparam en_b=1
alterparam en_c=0
reset
ac lin 7 400meg 1g
write top_ab.raw v(out_a) v(out_b) v(out_c)
alterparam en_b=0
alterparam en_c=1
reset
ac lin 7 400meg 1g
write top_ac.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 7 400meg 1g
write top_bc.raw v(out_a) v(out_b) v(out_c)
alterparam en_a=1
reset
ac lin 7 400meg 1g
write top_abc.raw v(out_a) v(out_b) v(out_c)
.endc
