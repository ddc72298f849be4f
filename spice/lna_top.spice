* lna_top: wideband lna with three outputs, hand-written top level
* out_a follows the second stage out2a; out_b and out_c are two followers on
* the shared second stage out2b, so no mode adds a second-stage current

.subckt lna_top rf_in out_a out_b out_c det_out en_a en_b en_c test_en det_sel0 det_sel1 vdd vss

* supply decoupling
xdecap vdd vss lna_decap

* bias and mode logic
xbias vbn vbp vbp2 vdd vss lna_bias
xctrl en_a en_b en_c test_en det_sel0 det_sel1 off_a off_b off_c det_on det_on_b sel_a sel_b sel_c vdd vss lna_ctrl

* amplifier stages, feedback ports tied to their outputs
xstage1 rf_in out1 out1 vbp vdd vss lna_stage1
xstage2a out1 out2a out2a vbp2 vdd vss lna_stage2
xstage2b out1 out2b out2b vbp2 vdd vss lna_stage2

* output a
xbuffera out2a gate_a vdrain_a src_a out_a vss lna_buffer
xmodesw_a off_a vdrain_a src_a vdd vss lna_modesw

* output b
xbufferb out2b gate_b vdrain_b src_b out_b vss lna_buffer
xmodesw_b off_b vdrain_b src_b vdd vss lna_modesw

* output c, on the second stage of output b; an off follower's gate is held
* low by its own bias divider from the switched supply, which the mode switch
* grounds
xbufferc out2b gate_c vdrain_c src_c out_c vss lna_buffer
xmodesw_c off_c vdrain_c src_c vdd vss lna_modesw

* test mode
xdetector out_a out_b out_c sel_a sel_b sel_c det_on det_on_b vbn det_out vdd vss lna_detector

.ends lna_top
