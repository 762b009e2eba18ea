# fendram_trim constraints

current_design fendram_trim

set period 20.0
# Ports take 30% of the cycle on either side, which covers the macro's 6 ns clock to Q on mem_q.
set port_delay [expr {0.3 * $period}]

create_clock -name clk -period $period [get_ports clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay $port_delay -clock clk $data_inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $data_inputs
set_load 0.01 [all_outputs]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
