current_design felt_scan

set period 20.0
set io_max [expr {0.25 * $period}]
set io_min 1.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Counted from the registers' mean clock arrival once the tree is built, from the clock edge before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_max $inputs
set_input_delay {*}$outside -min $io_min $inputs
set_output_delay {*}$outside -max $io_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUT
# cmp enters the two-flop synchroniser: its input delay bounds the wire, and it has no hold to keep.
set_false_path -hold -from [get_ports cmp]

# LIMITS
set_max_transition 1.0 [current_design]
set_max_fanout 16 [current_design]
