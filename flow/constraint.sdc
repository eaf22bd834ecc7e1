# Calibration controller constraints

current_design cal_ctrl

# Define the clock
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Model port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budget inputs and outputs
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Check reset release only
# rst_n asserts asynchronously and its release passes the two-stage
# synchroniser, so removal at the first stages is not checked.
set_false_path -hold -from [get_ports rst_n]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
