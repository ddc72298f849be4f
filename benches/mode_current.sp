mode_current: supply current of every mode at rest, no tone, test mode off
.param en_a=0 en_b=0 en_c=0 source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 0
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vsup) i(vsup) v(en_a) v(en_b) v(en_c)

.control
* every set of outputs, each from its own operating point
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_off.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_a=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_a.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_a=0
alterparam en_b=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_b.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_b=0
alterparam en_c=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_c.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_a=1
alterparam en_b=1
alterparam en_c=0
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_dual.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_b=0
alterparam en_c=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_ac.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_a=0
alterparam en_b=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_bc.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
destroy all

alterparam en_a=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write mode_abc.raw v_vdd i_vdd v(en_a) v(en_b) v(en_c)
.endc
.end
