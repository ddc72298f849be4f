power_c: supply power with outputs a and c, b and c, and all three, without a tone
.param source_noisy=1 en_a=1 en_b=0
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 0
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 0
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vsup) i(vsup)

.control
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write power_ac.raw v_vdd i_vdd

alterparam en_a=0
alterparam en_b=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write power_bc.raw v_vdd i_vdd

alterparam en_a=1
reset
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write power_abc.raw v_vdd i_vdd
.endc
.end
