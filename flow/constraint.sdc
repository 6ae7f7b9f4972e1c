# Counter timing in the tclk domain
current_design sine_counter

# Tester clock, 10 MHz
set clk_period 100.0
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty 0.1 [get_clocks tclk]

# On-chip variation of 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester inputs and outputs on tclk
set_input_delay -max [expr 0.2 * $clk_period] -clock tclk [get_ports {start rst_n sq}]
set_input_delay -min 1.0 -clock tclk [get_ports {start rst_n sq}]
set_output_delay -max [expr 0.2 * $clk_period] -clock tclk [get_ports {done count[*]}]
set_output_delay -min 0.0 -clock tclk [get_ports {done count[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start rst_n sq}]
set_load 0.01 [all_outputs]

# sq comes from the comparator with no relation to tclk, and only the first
# flop of the synchronizer reads it. rst_n asserts asynchronously and only the
# reset synchronizer's two flops read it, which release the rest on tclk.
set_false_path -from [get_ports sq]
set_false_path -from [get_ports rst_n]
