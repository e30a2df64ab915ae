current_design wphy_byte
create_clock -name clk_ser -period 4.0000 [get_ports {clk_ser}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
