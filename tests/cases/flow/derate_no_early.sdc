create_clock -name clk -period 6.6667 [get_ports {clk}]
set_timing_derate -late 1.0500
