# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {en rst_n}]
set_load 0.02 [get_ports {bias_en core_en bias_hold}] ;# analog switch gates and their route
set_load 0.01 [get_ports ready]

# INPUTS
# en and rst_n come from kit flops on clk outside the macro. Their clock-to-Q is
# 0.11 ns fast and 0.25 ns slow, and the maximum adds the route and the skew between
# the two trees. rst_n is released by such a flop, so its recovery and removal are
# timed like any other path.
set_input_delay -clock clk -max 0.6 [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {en rst_n}]

# OUTPUTS
# ready is captured by the controller's flop on clk. The analog enables have no capture
# clock and are held to the same budget so that they settle early in the cycle.
set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
