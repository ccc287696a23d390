# ==============================================================================
# constraint.sdc  line latch timing
# ==============================================================================
current_design tachy_latch

# clock
# 480 channels take their codes from one bus in 24 us of the 30 us line time,
# so the bus runs at 20 MHz.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# inputs
# The code bus runs past the whole column, so its data may arrive late in the
# period. Its earliest arrival is one register's delay after the edge.
set data_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.4 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_input_transition 0.2 [get_ports CLK]

# outputs
# Each of D and DN drives the gates of one level shifter, about 30 fF.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.03 [all_outputs]

# design rules
set_max_fanout 8 [current_design]
