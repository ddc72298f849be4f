* lna_top: dual-output wideband lna, hand-written top level

.subckt lna_top rf_in out_a out_b det_out en_a en_b test_en det_sel vdd vss

* supply decoupling
xdecap vdd vss lna_decap

* bias and mode logic
xbias vbn vbp vbp2 vdd vss lna_bias
xctrl en_a en_b test_en det_sel off_a off_b det_on det_on_b sel_a sel_b vdd vss lna_ctrl

* amplifier stages, feedback ports tied to their outputs
xstage1 rf_in out1 out1 vbp vdd vss lna_stage1
xstage2a out1 out2a out2a vbp2 vdd vss lna_stage2
xstage2b out1 out2b out2b vbp2 vdd vss lna_stage2

* output a
xbuffera out2a gate_a vdrain_a out_a vss lna_buffer
xmodesw_a off_a vdrain_a gate_a out_a vdd vss lna_modesw

* output b
xbufferb out2b gate_b vdrain_b out_b vss lna_buffer
xmodesw_b off_b vdrain_b gate_b out_b vdd vss lna_modesw

* test mode
xdetector out_a out_b sel_a sel_b det_on det_on_b vbn det_out vdd vss lna_detector

.ends lna_top
