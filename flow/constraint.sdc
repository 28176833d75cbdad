current_design crail_sequencer

# clk_period is also read by the flow's synthesis step
set clk_period 50.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# the tester drives the inputs through the core's input pads, taken as a
# sg13g2_buf_4, and each output drives a level shifter's low-voltage stage and
# its wire, taken together as 10 fF
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# port budgets
# before the tree these count from the ideal clock, and once ::clock_tree_built
# is set from the register nearest the mean clock arrival, so the budget does
# not move with the tree's latency
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_fraction}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
