function: whole circuit with its decoder, 700 mhz tone, modes dual, a, b, dual
.param source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 sin(0 20m 700meg)
vctl_en_a ctl_en_a_n 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
vctl_en_b ctl_en_b_n 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.save v(vs) v(out_a) v(out_b) v(en_a) v(en_b)

.control
tran 5p 400n 0 5p
write function.raw v(vs) v(out_a) v(out_b) v(en_a) v(en_b)
.endc
.end
