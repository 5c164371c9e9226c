# CLOCK AND DERATE
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.15 [get_clocks clk]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparators are strobed at a tick and read at the next one, at least one clock later; they resolve
# within 10 ns at the slow corner, so with the strobe's own delay their outputs settle by 15 ns. They reset
# as the strobe falls, no sooner than 1 ns after the edge that reads them. mode is set well before a
# conversion starts and is budgeted like them.
set analog_inputs [get_ports {mode cmp_hi cmp_lo}]
set_input_delay -clock clk -max 15.0 $analog_inputs
set_input_delay -clock clk -min 1.0 $analog_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# rst_n is asserted at any time and released through the two-flip-flop synchronizer in the RTL, whose
# output's recovery and removal at the other flip-flops are timed from the clock.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The phases drive switch drivers in the core, whose settling is counted from the tick's edge: the outputs
# must be settled within a third of the tick, 10.4 ns after the edge, and may change right after it.
set_output_delay -clock clk -max [expr {$period - 10.4}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.005 [all_outputs]
