* the transistor reference: lna_top in its testbench surroundings, output a,
* output b, then both

.param en_a=1 en_b=0 source_noisy=1
vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.control
set num_threads=1
ac lin 7 400meg 1g
write top_a.raw v(out_a) v(out_b)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 7 400meg 1g
write top_b.raw v(out_a) v(out_b)
alterparam en_a=1
reset
ac lin 7 400meg 1g
write top_dual.raw v(out_a) v(out_b)
.endc
