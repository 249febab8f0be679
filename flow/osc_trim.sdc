current_design osc_trim

# The search runs before trim, so clk is constrained to the fastest untrimmed
# clock that it must meet (fast passives, slow devices, drift and jitter).
set clk_period 7.5
create_clock -name clk -period $clk_period [get_ports clk]

# ref_clk is asynchronous to clk and only reaches the first synchroniser
# stage, so no clk edge can time it. rst_n only clears the reset
# synchroniser, whose release is timed from clk.
set_false_path -from [get_ports ref_clk]
set_false_path -from [get_ports rst_n]

set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
