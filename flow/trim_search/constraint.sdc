current_design trim_search

set clk_period 20.0
set clk_io_pct 0.2

# 50 MHz test clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# test logic drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# every port goes to or from a test logic register on the same clock. Once the tree is built, the
# budgets count from the mean clock arrival at the registers (signoff help timing).
set inputs [all_inputs -no_clocks]
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $clk_io_pct}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $clk_io_pct}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
