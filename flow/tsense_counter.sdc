# =============================================================================
# tsense_counter.sdc  Timing constraints of the oscillator counter
# =============================================================================

current_design tsense_counter

# Chip clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]
set_input_transition 1.0 [get_ports osc]
set_load 0.02 [all_outputs]

# Asynchronous inputs
# osc comes from the level shifter at any phase of clk and enters a two-flop
# synchroniser, and a release of rst_n that meets no recovery time at worst
# starts the first window one cycle late. Neither input has a setup or hold
# relation to clk, so each keeps only a bound on its wire delay, and its
# hold and removal checks are removed. The input delay only gives the paths
# a start clock for the bound.
set_input_delay 0.0 -clock clk [get_ports {osc rst_n}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {osc rst_n}]
set_false_path -hold -from [get_ports {osc rst_n}]

# Count and valid
# The chip samples the results with clk in its own logic.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]
