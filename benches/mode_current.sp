mode_current: supply current of every mode at rest, no tone, test mode off
.param en_a=0 en_b=0 source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 0
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.save v(vsup) i(vsup) v(en_a) v(en_b)

.control
* off, a, b, dual, each from its own operating point
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_off.raw v_vdd i_vdd v(en_a) v(en_b)
destroy all

alterparam en_a=1
alterparam en_b=0
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_a.raw v_vdd i_vdd v(en_a) v(en_b)
destroy all

alterparam en_a=0
alterparam en_b=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_b.raw v_vdd i_vdd v(en_a) v(en_b)
destroy all

alterparam en_a=1
alterparam en_b=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_dual.raw v_vdd i_vdd v(en_a) v(en_b)
.endc
.end
