* leaf cells of a test deck, without the storage cell
.subckt fendram_bitline_pair RBL0 RBL1 VDD VSS
xbuf RBL0 VSS VSS VDD VDD RBL1 sky130_fd_sc_hd__buf_2
.ends fendram_bitline_pair

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
