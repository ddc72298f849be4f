* lna_top with a decoupling cell, other buffer ports and its nets renamed,
* input of tests/test_probe_top.py

.subckt lna_top rf_in out_a out_b det_out en_a en_b test_en det_sel vdd vss

* supply
xdecap vdd vss lna_decap

* bias and mode logic
xbias vbn vbp vbp2 vdd vss lna_bias
xctrl en_a en_b test_en det_sel off_a off_b det_on det_on_b sel_a sel_b vdd vss lna_ctrl

* amplifier stages
xstage2b s1 s2b s2b vbp2 vdd vss lna_stage2 m=1
XStage1 rf_in s1
+ s1 vbp vdd vss lna_stage1
xstage2a s1 s2a s2a vbp2 vdd vss lna_stage2

* outputs
xbuffera s2a gate_a vdrain_a out_a vbn vdd vss lna_buffer
xmodesw_a off_a vdrain_a gate_a out_a vdd vss lna_modesw
xbufferb s2b gate_b vdrain_b out_b vbn vdd vss lna_buffer
xmodesw_b off_b vdrain_b gate_b out_b vdd vss lna_modesw
xdetector out_a out_b sel_a sel_b det_on det_on_b vbn det_out vdd vss lna_detector

.ends
