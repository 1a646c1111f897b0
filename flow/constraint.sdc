# pll_ctrl: timing constraints for the stock ORFS flow and for the flow bench's sign-off timing.
# Units: ns and pF (the sg13g2 Liberty).
#
# Clocks, from the architecture's logic section: clk80 is the reference divided by 4, 80 MHz;
# fb_div4 is the feedback divided by 4, 77 to 86 MHz, asynchronous to clk80 until lock.
# fb_div4 is timed at its fastest, 86 MHz; the band counter uses both of its edges, so its
# waveform puts the falling edge at half the period (a TSPC divide-by-2 output).

create_clock -name clk80 -period 12.5 [get_ports clk80]
create_clock -name fb_div4 -period 11.628 -waveform {0 5.814} [get_ports fb_div4]

# allowance for the dividers' jitter and the duty cycle of fb_div4
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The two clocks are asynchronous. Every path between them ends in a two-stage synchroniser
# (request, acknowledge, the Gray-coded feedback count) or is a count that is read only after the
# synchronised acknowledge has fallen, two clk80 cycles after it froze. A bound, not a false path,
# keeps those paths short: 5 ns, under half of the shorter period (11.6 ns), launch to capture,
# clock latency left out; no hold check across the crossing.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk80] -to [get_clocks fb_div4]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb_div4] -to [get_clocks clk80]
set_false_path -hold -from [get_clocks clk80] -to [get_clocks fb_div4]
set_false_path -hold -from [get_clocks fb_div4] -to [get_clocks clk80]

# rst_n is asynchronous: it clears the two reset synchronisers directly and is released through
# them, so it is bounded as a crossing (no clock), with no hold check.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Ports in the clk80 domain: the APB-style bus from a host clocked by clk80, and pherr, which the
# lock detector sets a fraction of a nanosecond after the reference edge that also makes clk80.
# Inputs get 20% of the period from outside at most and 0.2 ns at least; outputs leave 80% of the
# period to the analog blocks and the host.
set clk80_inputs [list psel penable pwrite {paddr[*]} {pwdata[*]} pherr]
set clk80_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports $clk80_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_load 0.010 $clk80_outputs
set_input_delay -clock clk80 -max 2.5 [get_ports $clk80_inputs]
set_input_delay -clock clk80 -min 0.2 [get_ports $clk80_inputs]
set_output_delay -clock clk80 -max 2.5 $clk80_outputs
set_output_delay -clock clk80 -min 0.0 $clk80_outputs
