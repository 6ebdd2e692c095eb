# test case: a data-only derate of 5 %: the clock paths have none
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -net_delay -late -data 1.0500
