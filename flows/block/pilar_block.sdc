# pilar_block: g is the latch enable, taken as a clock of 12 ns (6 ns transparent).
create_clock -name g -period 12.0 [get_ports g]
set_input_delay 2.0 -clock g [delete_from_list [all_inputs] [get_ports g]]
set_output_delay 2.0 -clock g [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell pilar__buf_2 -pin X [delete_from_list [all_inputs] [get_ports g]]
