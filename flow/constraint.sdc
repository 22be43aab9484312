# SLATO qualifier constraints

# Fast corner of the oscillator, 16 kHz
create_clock -name clk_raw -period 62500 [get_ports clk_raw]
set_clock_uncertainty -setup 0.2 [get_clocks clk_raw]
set_clock_uncertainty -hold 0.05 [get_clocks clk_raw]

# Port budgets
# The ports are timed against clk_raw because the logic that drives en and
# rst_n, and that takes the outputs, can run on clk_out. clk_out itself gets
# an output delay rather than a generated clock, so that the path from the
# gate flop through the AND gate is timed.
set budget [expr {0.2 * 62500}]
set inputs [get_ports {en rst_n}]
set_input_delay -max $budget -clock clk_raw $inputs
set_input_delay -min 0 -clock clk_raw $inputs
set_output_delay -max $budget -clock clk_raw [all_outputs]
set_output_delay -min 0 -clock clk_raw [all_outputs]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
