# test case: data 5 % early and late; clock 5 % early and 2 % late on the nets (write_sdc's order of words)
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -early -clock 0.9500
set_timing_derate -cell_delay -late -clock 1.0500
set_timing_derate -net_delay -late -clock 1.0200
