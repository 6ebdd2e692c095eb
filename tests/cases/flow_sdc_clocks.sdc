# test case: the clocks as write_sdc gives them (OpenROAD), ckm and ckr unequal (ckr the looser)
create_clock -name clk -period 10.0000 [get_ports {clk}]
create_clock -name ckm -period 6.3000 -waveform {0.0000 3.1500} [get_ports {ckm}]
create_clock -name ckr -period 6.5000 [get_ports {ckr}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
