current_design tp_selftest

create_clock -name trig -period 10.0 [get_ports trig]
set_clock_uncertainty 0.1 [get_clocks trig]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay 2.0 -clock trig [get_ports rst_n]
set_output_delay 2.0 -clock trig [all_outputs]
