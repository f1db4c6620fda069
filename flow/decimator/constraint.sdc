current_design decimator

# CLOCK
create_clock -name clk -period 976.5625 [get_ports clk]

# BITSTREAM
set_input_delay -clock clk -min 5  [get_ports bitstream]
set_input_delay -clock clk -max 40 [get_ports bitstream]

# OUTPUTS
# The consumer samples word and valid on the next rising edge of clk. Its setup and wiring
# are given 100 ns, and its hold none.
set_output_delay -clock clk -max 100 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0   [get_ports {word[*] valid}]

# RESET
# rst_n is asserted and released without regard to clk, and the decimator has no synchronizer,
# so recovery and removal against clk would time an edge with no fixed phase. The reset net's own
# delay is bounded instead, so that every register sees the release within 20 ns.
set_max_delay 20 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
