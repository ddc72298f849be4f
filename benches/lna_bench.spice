* lna_top in its testbench surroundings, driven from 50 ohm behind the pad
* the bench sets source_noisy (0 makes the source resistor noiseless)

.include spice/lna_top.spice
.include build/ctrl/lna_ctrl.spice
.include benches/surroundings.spice

rsrc vs rf_in 50 noisy={source_noisy}
xdut rf_in out_a out_b out_c det_out en_a en_b en_c test_en det_sel0 det_sel1 vdd 0 lna_top
