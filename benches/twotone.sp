twotone: input ip3 of both outputs in dual mode, -30 dbm tones at 800 and 900 mhz
.param source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vtone1 vs vs2 dc 0 sin(0 20m 800meg)
vtone2 vs2 0 dc 0 sin(0 20m 900meg)
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.save v(vs) v(out_a) v(out_b)

.control
* the first 20 ns hold the start of the coupling networks, so only 20 to 50 ns are kept
tran 5p 50n 20n 5p
write twotone.raw v(vs) v(out_a) v(out_b)
.endc
.end
