current_design lna_ctrl

# the mode pins are set by configuration and then held, so a relaxed
# 10 ns virtual clock bounds the decoder without claiming a real rate
set period 10.0
create_clock -name mode_clock -period $period

set_input_delay -clock mode_clock -max 2.0 [all_inputs]
set_input_delay -clock mode_clock -min 0.0 [all_inputs]
set_output_delay -clock mode_clock -max 2.0 [all_outputs]
set_output_delay -clock mode_clock -min 0.0 [all_outputs]

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each off line drives the gates of one mode switch, about 0.2 pF
set_load 0.25 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
