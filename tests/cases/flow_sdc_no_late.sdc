# test case: only the early derate was applied
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
