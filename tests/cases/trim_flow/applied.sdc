###############################################################################
# Created by write_sdc
###############################################################################
current_design fendram_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_input_delay 6.0000 -clock [get_clocks {clk}] -add_delay [get_ports {host_a[0]}]
set_output_delay 6.0000 -clock [get_clocks {clk}] -add_delay [get_ports {busy}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {busy}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {host_a[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
