# Calibration controller constraints

# Define the oscillator clock
# The oscillator runs up to about 62.5 MHz (16 ns) at the fast corner and code 0. The 15 ns
# period (66.7 MHz) is about 7% faster, and both corners are timed at it.
create_clock -name clk -period 15.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Cut the asynchronous inputs
# ref_clk has no relation to clk and enters a two-flop synchroniser, so it is a false path.
set_false_path -from [get_ports ref_clk]
# en and rst_n reach only the clears of the enable and reset synchronisers, whose first stages
# sample a constant 1. Both are false paths, so their release has no recovery or removal check.
# The synchronised reset is timed like any register output.
set_false_path -from [get_ports {en rst_n}]

# Budget the outputs to the trim buffers
# A new code must settle within the half period after its clk edge, 8 ns at 62.5 MHz, so the
# output delay leaves the path 8 ns of the 15 ns period.
set_output_delay -clock clk -max 7.0 [get_ports {trim[*] locked}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] locked}]

# Load each output with one sg13g2_buf_1 input (2.5 fF) and 7.5 fF of wire
set_load 0.010 [get_ports {trim[*] locked}]
