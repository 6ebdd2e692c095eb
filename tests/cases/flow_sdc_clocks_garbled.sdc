# test case: a garbled period of ckm
create_clock -name clk -period 10.0000 [get_ports {clk}]
create_clock -name ckm -period 6.3x00 [get_ports {ckm}]
create_clock -name ckr -period 6.3000 [get_ports {ckr}]
