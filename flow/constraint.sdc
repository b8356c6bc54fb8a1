# CLOCK
# The sequencer acts on the falling edge and drives track and sel from the rising edge, so both
# edges of the 10 MHz clock launch and capture.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# INPUTS
# The tester and the decision block change their outputs just after the rising edge.
set inputs [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# OUTPUTS
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
