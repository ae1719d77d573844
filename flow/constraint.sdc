# trim search, clocked by the tester's reference edge
current_design trim_search

set clock_period 20.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

# start and the outputs belong to the tester's own timing
set_input_delay $io_delay -clock clk [get_ports start]
set_output_delay $io_delay -clock clk [all_outputs]

# OUT comes straight from the analog macro. We give it no input delay so that the
# sampler's setup is timed from the port itself.
set_input_delay 0.0 -clock clk [get_ports out]

# OUT's edge moves against clk by design, because the sampler measures where it falls.
# Hold on it has no meaning, and padding it for hold would delay the sampler's data by
# more than a trim step at slow.
set_false_path -hold -from [get_ports out]

# rst_n asserts asynchronously. The tester releases it like start, so its recovery and
# removal are timed against clk.
set_input_delay $io_delay -clock clk [get_ports rst_n]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
