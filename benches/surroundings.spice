* testbench surroundings of lna_top shared by every bench: supply resistor, pad,
* mode pin drivers, mixer loads and the voltmeter on the test pin. The bench adds
* the source resistor, the supply source vsup, the source emf at node vs and the
* inverted mode levels at nodes ctl_en_a_n, ctl_en_b_n, ctl_test_en_n, ctl_det_sel_n.

rsup vsup vdd 0.5
cpad rf_in 0 200f

xdrv_en_a ctl_en_a_n 0 0 vdd vdd en_a sky130_fd_sc_hd__inv_1
xdrv_en_b ctl_en_b_n 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xdrv_test_en ctl_test_en_n 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_1
xdrv_det_sel ctl_det_sel_n 0 0 vdd vdd det_sel sky130_fd_sc_hd__inv_1

rload_a out_a 0 1k
cload_a out_a 0 400f
rload_b out_b 0 1k
cload_b out_b 0 400f
rmeter det_out 0 10meg
cmeter det_out 0 10p
