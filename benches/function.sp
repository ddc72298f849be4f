function: whole circuit with its decoder, 700 mhz tone, modes dual, a, b, bc, c, ac, abc
.param source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 sin(0 20m 700meg)
vctl_en_a ctl_en_a_n 0 pwl(0 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0)
vctl_en_b ctl_en_b_n 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)
vctl_en_c ctl_en_c_n 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vs) v(out_a) v(out_b) v(out_c) v(en_a) v(en_b) v(en_c)

.control
tran 10p 700n 0 10p
write function.raw v(vs) v(out_a) v(out_b) v(out_c) v(en_a) v(en_b) v(en_c)
.endc
.end
