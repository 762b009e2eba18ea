current_design fendram_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0200 [get_lib_cells {sky130_fd_sc_hd__ss_100C_1v60/sky130_fd_sc_hd__nor3_1}]
