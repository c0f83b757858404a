# Sequencer constraints, read by the flow and by the timing of the routed block

# The product clock is 1 MHz. We constrain it at 10 ns, a hundred times
# faster, so that the slack says how much room the logic leaves instead of
# being swamped by the 1 us period.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# After the tree is built the clock is propagated, and port budgets count
# from the registers' mean clock arrival (reference pin) rather than from
# the clock port.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# port budgets
set_input_delay {*}$outside -max 2.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.0 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# wake is asynchronous and goes straight into the two-flop synchroniser, so
# its hold check is dropped. Its path to the first stage keeps a bound of one
# period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports wake]
set_false_path -hold -from [get_ports wake]
