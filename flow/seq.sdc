# Sequencer constraints

set clk_period 6250.0

# Define the 160 kHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Apply 5% derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs
# range_in, settle_in and rst_n are not timed to clk and end on the
# synchronisers, so they keep a 100 ns bound on their delay but no hold or
# removal check.
set async_inputs [get_ports {range_in settle_in rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 100 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Budget the phase outputs to the switch drivers
set_output_delay -max 100 -clock clk [get_ports phase*]
set_output_delay -min 0 -clock clk [get_ports phase*]
