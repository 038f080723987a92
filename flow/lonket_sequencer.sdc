# Lonket sequencer constraints

source /opt/signoff/sdc.tcl

# ORFS takes the synthesis period from a variable of this name
set clk_period 500.0

# 2 MHz clock from the tester
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester budgets, counted from the mean clock arrival at the registers once the
# tree is built. The tester changes its inputs within 100 ns after the edge and
# strobes the outputs 100 ns before the next one. rst_n keeps the budget so that
# its release is timed by recovery and removal checks, and test and ovl keep it
# although each passes a two-flop synchroniser.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 100.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 100.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
