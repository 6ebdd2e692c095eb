# test case: the other order of unequal ring clocks (ckm the looser)
create_clock -name ckr -period 6.3000 [get_ports {ckr}]
create_clock -name ckm -period 6.5000 [get_ports {ckm}]
create_clock -name clk -period 10.0000 [get_ports {clk}]
