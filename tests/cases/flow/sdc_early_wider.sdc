set_timing_derate -early 0.9000
set_timing_derate -late 1.0500
