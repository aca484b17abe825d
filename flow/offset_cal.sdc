# Timing constraints of the offset calibration

current_design offset_cal

set clk_period 250.0

# Define the 4 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time DOUT from the falling edge
# The modulator updates DOUT after CLK falls, so its budget counts from
# that edge, 25 ns at most and 0 ns at least.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dout]

# Bound the asynchronous reset
# rst_n is released through the block's own two-flop synchroniser, so it is
# tied to no clock edge. It is given clk at zero delay, its delay is bounded
# at a tenth of the period, and removal is not checked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Budget the outputs
# The modulator and the decimator read the outputs on the next rising edge,
# so a fifth of the period is left to them.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
