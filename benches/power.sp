power: supply power in dual-output mode without a tone
.param source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 0
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.save v(vsup) i(vsup)

.control
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write power.raw v_vdd i_vdd
.endc
.end
