set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9000
set_timing_derate -late 1.0500
