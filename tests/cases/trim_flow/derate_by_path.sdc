current_design fendram_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -cell_delay -clock -rise -early 0.9300
set_timing_derate -cell_delay -clock -fall -early 0.9300
set_timing_derate -cell_delay -early -data 0.9300
set_timing_derate -net_delay -early 0.9300
set_timing_derate -late 1.0600
