current_design fendram_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
create_clock -name other -period 40.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
