current_design fendram_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9600
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -net_delay -late 1.0700
set_timing_derate -cell_check -late 1.0100
