current_design plf_seq

# CLOCK
# The bench's 1 MHz clock. Uncertainty stands for the jitter of the controller's clock.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
# 5% on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Control pins and the clock come through 1 kOhm with 5 ns edges, beyond the Liberty's
# 1.5 ns tables, so the first cell on each input times an extrapolated edge. The outputs
# drive analog switch gates across the filter, some 0.2 pF with their wiring.
set_input_transition 5.0 [all_inputs]
set_load 0.2 [all_outputs]

# SYNCHRONOUS PORTS
# count comes from a register of the controller on the same clock and is held from the rise
# of wake. The outputs settle within a fifth of the period after each edge.
set_input_delay -max 200 -clock clk [get_ports {count[*]}]
set_input_delay -min 0 -clock clk [get_ports {count[*]}]
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# wake and rst_n reach the flip-flops only at their clear pins. A low wake clears every
# flip-flop with or without a clock. At the release only the synchroniser's first stage takes
# a new value, so recovery and removal are not timed against clk, and no clock launches
# either input, so neither has an input delay. The bound keeps the clear quick at every
# flip-flop.
set_max_delay 20 -ignore_clock_latency -from [get_ports {wake rst_n}] -to [all_registers -async_pins]
# Removal at the release is the synchroniser's to absorb.
set_false_path -hold -from [get_ports {wake rst_n}]
