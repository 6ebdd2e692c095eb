# test case: a create_clock line without its period
create_clock -name clk -period 10.0000 [get_ports {clk}]
create_clock -name ckm [get_ports {ckm}]
create_clock -name ckr -period 6.3000 [get_ports {ckr}]
