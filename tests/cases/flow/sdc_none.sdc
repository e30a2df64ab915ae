current_design wphy_byte
create_clock -name clk_ser -period 4.0000 [get_ports {clk_ser}]
