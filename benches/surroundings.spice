* testbench surroundings of lna_top shared by every bench: supply package, pad,
* mode pin drivers, mixer loads and the voltmeter on the test pin. The bench adds
* the source resistor, the supply source vsup, the source emf at node vs and the
* inverted mode levels at nodes ctl_en_a_n, ctl_en_b_n, ctl_en_c_n, ctl_test_en_n,
* ctl_det_sel0_n and ctl_det_sel1_n.

lsup vsup vpackage 1n
rsup vpackage vdd 0.5
cpad rf_in 0 200f

xdrv_en_a ctl_en_a_n 0 0 vdd vdd en_a sky130_fd_sc_hd__inv_1
xdrv_en_b ctl_en_b_n 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xdrv_en_c ctl_en_c_n 0 0 vdd vdd en_c sky130_fd_sc_hd__inv_1
xdrv_test_en ctl_test_en_n 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_1
xdrv_det_sel0 ctl_det_sel0_n 0 0 vdd vdd det_sel0 sky130_fd_sc_hd__inv_1
xdrv_det_sel1 ctl_det_sel1_n 0 0 vdd vdd det_sel1 sky130_fd_sc_hd__inv_1

* mixer inputs, their 1 kohm returned to load_return_v through load_dc_ohm; the
* 1 uf keeps them returned at rf when load_dc_ohm opens the dc path
.param load_return_v=0 load_dc_ohm=1m
rload_a out_a return_a 1k
cload_a out_a 0 400f
rload_b out_b return_b 1k
cload_b out_b 0 400f
rload_c out_c return_c 1k
cload_c out_c 0 400f
vreturn load_return 0 {load_return_v}
rreturn_a return_a load_return {load_dc_ohm}
creturn_a return_a load_return 1u
rreturn_b return_b load_return {load_dc_ohm}
creturn_b return_b load_return 1u
rreturn_c return_c load_return {load_dc_ohm}
creturn_c return_c load_return 1u
rmeter det_out 0 10meg
cmeter det_out 0 10p
