* bitline level of a test deck, which also defines a leaf cell

* leaf pair, also in the netlist
.subckt fendram_bitline_pair RBL0 RBL1 VDD VSS
xmp0 RBL0 RBL1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends fendram_bitline_pair

* two pairs
.subckt fendram_bitline RBL0 RBL1 RBL2
+ RBL3 VDD VSS
xp0 RBL0 RBL1 VDD VSS fendram_bitline_pair
xp1 RBL2 RBL3 VDD VSS
+ fendram_bitline_pair
.ends fendram_bitline
