* harness of a test deck
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbq q 0 0 vbench vbench lq sky130_fd_sc_hd__buf_2
xdut clk q vdd 0
+ fendram
