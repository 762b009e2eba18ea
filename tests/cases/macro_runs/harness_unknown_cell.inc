* harness of a test deck with a kit cell that no file defines
vdd vdd 0 {vdd}
xbclk in_clk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_16
xdut clk q vdd 0 fendram
