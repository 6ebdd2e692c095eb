# test case: the clock 5 % early and late; the data 4 % early on the cells, 5 % else
set_timing_derate -early -clock 0.9500
set_timing_derate -late -clock 1.0500
set_timing_derate -cell_delay -early -data 0.9600
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -late -data 1.0500
