* the model in the same surroundings, a then b; the bench adds the .model card

.param en_a=1 en_b=0
vsup vsup 0 {vdd}
vs vs 0 dc 0 ac 1
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}
rsrc vs rf_in 50
ndut rf_in out_a out_b det_out en_a en_b test_en det_sel vdd 0 lna_fitted

.control
set num_threads=1
ac lin 3 600meg 800meg
write model_a.raw v(out_a) v(out_b)
alterparam en_a=0
alterparam en_b=1
reset
ac lin 3 600meg 800meg
write model_b.raw v(out_a) v(out_b)
.endc
