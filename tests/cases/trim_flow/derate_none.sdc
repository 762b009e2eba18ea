current_design fendram_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
