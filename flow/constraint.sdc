# VIELO logic constraints
current_design vielo_ctrl

# clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name fb -period 6.667 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register bus and reset
set bus_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_we reg_re}]
set_input_delay -clock clk_ref -max 6.0 $bus_inputs
set_input_delay -clock clk_ref -min 1.0 $bus_inputs
set_output_delay -clock clk_ref -max 6.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# analog flags
# dd, vhi and vlo come from comparators with no clock and enter two-flop synchronisers. Their
# input delay on clk_ref only anchors the bound to the first stage.
set analog_flags [get_ports {dd vhi vlo}]
set_input_delay -clock clk_ref 0.0 $analog_flags
set_max_delay 5.0 -ignore_clock_latency -from $analog_flags
set_false_path -hold -from $analog_flags

# clock domain crossings
# fb counts in its own domain and hands over by synchronised request and acknowledge. Bound
# each crossing to one fb period so that the count and the Gray code settle before sampling.
set_max_delay 6.667 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_max_delay 6.667 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# reset release in the fb domain
# The ring, so fb, stands still while rst_n is low and until the sequencer enables it.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
