power: supply power in dual-output mode (outputs a and b) without a tone
.param source_noisy=1
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 0
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_en_c ctl_en_c_n 0 {vdd}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.save v(vsup) i(vsup)

.control
tran 100p 200n 0 1n
let v_vdd = v(vsup)
let i_vdd = -i(vsup)
write power.raw v_vdd i_vdd
.endc
.end
