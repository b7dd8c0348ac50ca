current_design sequencer

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CODE INPUT
set_input_delay -clock clk -max 10 [get_ports {code[*]}]
set_input_delay -clock clk -min 1 [get_ports {code[*]}]

# OUTPUTS
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en, dvdd_ok and bias_ok have no timing relation to clk and are caught by
# two-stage synchronisers (en and dvdd_ok at the reset of the first one). Their
# wires into the first stage are held to 10 ns so that placement keeps them
# short, and their hold checks are cut because no clock launches them. The
# input delay only gives the bound a launching clock.
set_input_delay -clock clk 0 [get_ports {en dvdd_ok bias_ok}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en dvdd_ok bias_ok}]
set_false_path -hold -from [get_ports {en dvdd_ok bias_ok}]
