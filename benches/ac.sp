ac: gain, input match, isolation and bandwidth in dual, a and b modes
.param en_a=1 en_b=1 source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.control
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_dual.raw v(rf_in) v(out_a) v(out_b) out1 out2a out2b

alterparam en_b=0
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_a.raw v(rf_in) v(out_a) v(out_b) out1 out2a out2b

alterparam en_a=0
alterparam en_b=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_b.raw v(rf_in) v(out_a) v(out_b) out1 out2a out2b
.endc
.end
