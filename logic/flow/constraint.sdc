current_design rx_seq

set period 62.5
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [get_ports {rst_n enable test_mode}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay [expr {$period * $port_share}] -clock clk $inputs
set_load 0.01 [all_outputs]
set_output_delay [expr {$period * $port_share}] -clock clk [all_outputs]

# enable and test_mode enter two-flop synchronisers, and rst_n may be released at any time
# because every flop outside the first synchroniser stages reloads its reset value on the
# first edge after release. None of the three has a hold or removal window to meet, so only
# the setup and recovery bound of the input delay is kept.
set_false_path -hold -from $inputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
