# ==============================================================================
# la_wake.sdc    Constraints of the wake-up sequencer
# ==============================================================================

current_design la_wake

set period 8.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset, released synchronously to clk
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# en and rate are asynchronous, and each meets its own two-flop synchroniser.
# Their paths keep a bound of one period, with no hold check.
set_input_delay -clock clk 0.0 [get_ports {en rate}]
set_max_delay $period -ignore_clock_latency -from [get_ports {en rate}]
set_false_path -hold -from [get_ports {en rate}]

# Outputs to the analog macro
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
