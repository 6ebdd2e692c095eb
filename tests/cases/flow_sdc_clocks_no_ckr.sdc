# test case: the replica's clock missing
create_clock -name clk -period 10.0000 [get_ports {clk}]
create_clock -name ckm -period 6.3000 [get_ports {ckm}]
