current_design trim_sar

# the column runs at 50 MHz; the search's registers turn on the falling edge
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# dout is the column's latch output, taken when done rises within the access half
set_input_delay -clock clk -max 6.5 [get_ports dout]
set_input_delay -clock clk -min 1.0 [get_ports dout]

# reset is released from the clock's rising edge; it reaches the registers half a cycle ahead of their edge
set_input_delay -clock clk -max 4.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# start comes from a tester on a clock of its own and enters a two-stage synchroniser, so only its
# delay to the first stage is bounded and it has no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# tm enters the column's hold latch, which closes as clk rises; trim must settle on the bank
# before that edge too, and fuse and valid are read by the tester a cycle later
set_output_delay -clock clk -max 2.0 [get_ports tm]
set_output_delay -clock clk -max 4.0 [get_ports {trim[*] fuse[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {tm trim[*] fuse[*] valid}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
