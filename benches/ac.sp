ac: gain, input match, isolation and bandwidth in every mode, the seven non-empty sets of outputs
.param en_a=1 en_b=1 en_c=0 source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.control
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_dual.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_b=0
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_a.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_a=0
alterparam en_b=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_b.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_b=0
alterparam en_c=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_c.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_a=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_ac.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_a=0
alterparam en_b=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_bc.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b

alterparam en_a=1
reset
ac dec 40 100meg 10g
let out1 = v(xdut.out1)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
write ac_abc.raw v(rf_in) v(out_a) v(out_b) v(out_c) out1 out2a out2b
.endc
.end
