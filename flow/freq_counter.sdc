current_design freq_counter

# CLOCKS
create_clock -name clk -period 200 [get_ports clk]
create_clock -name osc_clk -period 1.6 [get_ports osc_clk]
create_clock -name div_clk -period 1.6 [get_ports div_clk]

# The gate enters each ring domain through a two-flop synchroniser, and the counts are read in the
# clk domain only after both rings have stopped, so no path between the three clocks is timed.
set_clock_groups -asynchronous -group clk -group osc_clk -group div_clk

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n start}]
set_input_delay {*}$outside -max 40 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 40 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
