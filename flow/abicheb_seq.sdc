# ----------------------------------------------------------------------------
# abicheb_seq.sdc  Timing constraints of the sequencer
# ----------------------------------------------------------------------------

set clk_period 1000
set io_delay   [expr {0.2 * $clk_period}]

# Host clock
create_clock -name clk -period $clk_period [get_ports clk]

# Host drive and level-shifter load
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load         0.01 [all_outputs]

# Host inputs
# rst_n asserts at any time, but this loose delay keeps its recovery and
# removal timed for a host that releases it from clk. quiet is static and
# gets the same budget.
set_input_delay  -clock clk -max $io_delay [get_ports {rst_n wake quiet}]
set_input_delay  -clock clk -min 0         [get_ports {rst_n wake quiet}]

# wake is asynchronous to clk and enters through the two-stage synchroniser,
# so no path from it is timed.
set_false_path   -from [get_ports wake]

# en and hold to the level shifters, ready to the host
set_output_delay -clock clk -max $io_delay [get_ports {en hold ready}]
set_output_delay -clock clk -min 0         [get_ports {en hold ready}]
