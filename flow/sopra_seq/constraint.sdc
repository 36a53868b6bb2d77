current_design sopra_seq

set clock_period 10.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

# The flops' recovery and removal checks assume that the power-on reset is released in step
# with clk. It is asserted asynchronously.
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {en ready}]

# wake is asynchronous to clk and is sampled only by the two-flop synchroniser
set_false_path -from [get_ports wake]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
