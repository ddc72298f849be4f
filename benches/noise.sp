noise: noise figure of each single-output mode, source resistor noiseless
.param en_a=1 en_b=0 en_c=0 source_noisy=0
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
noise v(out_a) vs lin 13 400meg 1g 1
setplot noise1
write noise_a.raw all

* drop the plots of mode a, so mode b is written from noise1 again
destroy all
alterparam en_a=0
alterparam en_b=1
reset
noise v(out_b) vs lin 13 400meg 1g 1
setplot noise1
write noise_b.raw all
.endc
.end
