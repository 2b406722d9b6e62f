# ==============================================================================
# constraint.sdc           clocks and ports of arnica_logic
# ==============================================================================
# Yosys's mapper takes its target from the first clk_period below.
set clk_period 10.0
set io_delay   2.0

current_design arnica_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name div_clk -period $clk_period [get_ports div_clk]

# The divided clock meets the reference only in window_count, by a request and
# acknowledge through two-flop synchronisers, so the two are asynchronous.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs [all_inputs -no_clocks]
set_input_delay  $io_delay -clock ref_clk $inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
