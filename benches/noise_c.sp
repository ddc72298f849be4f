noise_c: noise figure of mode c, source resistor noiseless
.param en_a=0 en_b=0 en_c=1 source_noisy=0
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd}
vctl_en_b ctl_en_b_n 0 {vdd}
vctl_en_c ctl_en_c_n 0 0
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

.control
noise v(out_c) vs lin 13 400meg 1g 1
setplot noise1
write noise_c.raw all
.endc
.end
