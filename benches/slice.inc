* fendram column-pair slice

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* top half, columns 0 and 1
xarray_top T_RBL0 T_RBL1 T_WBL0 T_WBL1
+ T_WWL0 T_WWL1 T_WWL2 T_WWL3 T_WWL4 T_WWL5 T_WWL6 T_WWL7 T_WWLD
+ T_RWL0 T_RWL1 T_RWL2 T_RWL3 T_RWL4 T_RWL5 T_RWL6 T_RWL7 T_RWLD
+ T_RWLB0 T_RWLB1 T_RWLB2 T_RWLB3 T_RWLB4 T_RWLB5 T_RWLB6 T_RWLB7 T_RWLBD VSS fendram_array_pair
xbitline_top T_RBL0 T_RBL1 T_WBL0 T_WBL1 W0 W1 PRE_N POPENT WEN CLR HT HB VDD VSS fendram_bitline_pair

* bottom half, columns 0 and 1
xarray_bottom B_RBL0 B_RBL1 B_WBL0 B_WBL1
+ B_WWL0 B_WWL1 B_WWL2 B_WWL3 B_WWL4 B_WWL5 B_WWL6 B_WWL7 B_WWLD
+ B_RWL0 B_RWL1 B_RWL2 B_RWL3 B_RWL4 B_RWL5 B_RWL6 B_RWL7 B_RWLD
+ B_RWLB0 B_RWLB1 B_RWLB2 B_RWLB3 B_RWLB4 B_RWLB5 B_RWLB6 B_RWLB7 B_RWLBD VSS fendram_array_pair
xbitline_bottom B_RBL0 B_RBL1 B_WBL0 B_WBL1 W0 W1 PRE_N POPENB WEN CLR HB HT VDD VSS fendram_bitline_pair

* sense amplifiers between the halves
xsense T_RBL0 T_RBL1 B_RBL0 B_RBL1 Q0 Q1 SAE ISO ISO_N PRE_N RDT RDB VDD VSS fendram_sense_pair

* load each Q like the host
xload0 Q0 VSS VSS VDD VDD LOAD0 sky130_fd_sc_hd__inv_1
xload1 Q1 VSS VSS VDD VDD LOAD1 sky130_fd_sc_hd__inv_1
cq0 Q0 VSS 15f
cq1 Q1 VSS 15f

* floorplan wire loads
* The loads scale with the kit's finger-capacitor corner factor, so they follow the cap key.
.param wire_scale = {sky130_fd_pr__model__cap_vpp_finger__cor}
ct_rbl0 T_RBL0 VSS {6f * wire_scale}
ct_rbl1 T_RBL1 VSS {6f * wire_scale}
ct_wbl0 T_WBL0 VSS {5f * wire_scale}
ct_wbl1 T_WBL1 VSS {5f * wire_scale}
ct_rwl0 T_RWL0 VSS {20f * wire_scale}
ct_rwl1 T_RWL1 VSS {20f * wire_scale}
ct_rwl2 T_RWL2 VSS {20f * wire_scale}
ct_rwl3 T_RWL3 VSS {20f * wire_scale}
ct_rwl4 T_RWL4 VSS {20f * wire_scale}
ct_rwl5 T_RWL5 VSS {20f * wire_scale}
ct_rwl6 T_RWL6 VSS {20f * wire_scale}
ct_rwl7 T_RWL7 VSS {20f * wire_scale}
ct_rwld T_RWLD VSS {20f * wire_scale}
ct_rwlb0 T_RWLB0 VSS {13f * wire_scale}
ct_rwlb1 T_RWLB1 VSS {13f * wire_scale}
ct_rwlb2 T_RWLB2 VSS {13f * wire_scale}
ct_rwlb3 T_RWLB3 VSS {13f * wire_scale}
ct_rwlb4 T_RWLB4 VSS {13f * wire_scale}
ct_rwlb5 T_RWLB5 VSS {13f * wire_scale}
ct_rwlb6 T_RWLB6 VSS {13f * wire_scale}
ct_rwlb7 T_RWLB7 VSS {13f * wire_scale}
ct_rwlbd T_RWLBD VSS {13f * wire_scale}
ct_wwl0 T_WWL0 VSS {13f * wire_scale}
ct_wwl1 T_WWL1 VSS {13f * wire_scale}
ct_wwl2 T_WWL2 VSS {13f * wire_scale}
ct_wwl3 T_WWL3 VSS {13f * wire_scale}
ct_wwl4 T_WWL4 VSS {13f * wire_scale}
ct_wwl5 T_WWL5 VSS {13f * wire_scale}
ct_wwl6 T_WWL6 VSS {13f * wire_scale}
ct_wwl7 T_WWL7 VSS {13f * wire_scale}
ct_wwld T_WWLD VSS {13f * wire_scale}
cb_rbl0 B_RBL0 VSS {6f * wire_scale}
cb_rbl1 B_RBL1 VSS {6f * wire_scale}
cb_wbl0 B_WBL0 VSS {5f * wire_scale}
cb_wbl1 B_WBL1 VSS {5f * wire_scale}
cb_rwl0 B_RWL0 VSS {20f * wire_scale}
cb_rwl1 B_RWL1 VSS {20f * wire_scale}
cb_rwl2 B_RWL2 VSS {20f * wire_scale}
cb_rwl3 B_RWL3 VSS {20f * wire_scale}
cb_rwl4 B_RWL4 VSS {20f * wire_scale}
cb_rwl5 B_RWL5 VSS {20f * wire_scale}
cb_rwl6 B_RWL6 VSS {20f * wire_scale}
cb_rwl7 B_RWL7 VSS {20f * wire_scale}
cb_rwld B_RWLD VSS {20f * wire_scale}
cb_rwlb0 B_RWLB0 VSS {13f * wire_scale}
cb_rwlb1 B_RWLB1 VSS {13f * wire_scale}
cb_rwlb2 B_RWLB2 VSS {13f * wire_scale}
cb_rwlb3 B_RWLB3 VSS {13f * wire_scale}
cb_rwlb4 B_RWLB4 VSS {13f * wire_scale}
cb_rwlb5 B_RWLB5 VSS {13f * wire_scale}
cb_rwlb6 B_RWLB6 VSS {13f * wire_scale}
cb_rwlb7 B_RWLB7 VSS {13f * wire_scale}
cb_rwlbd B_RWLBD VSS {13f * wire_scale}
cb_wwl0 B_WWL0 VSS {13f * wire_scale}
cb_wwl1 B_WWL1 VSS {13f * wire_scale}
cb_wwl2 B_WWL2 VSS {13f * wire_scale}
cb_wwl3 B_WWL3 VSS {13f * wire_scale}
cb_wwl4 B_WWL4 VSS {13f * wire_scale}
cb_wwl5 B_WWL5 VSS {13f * wire_scale}
cb_wwl6 B_WWL6 VSS {13f * wire_scale}
cb_wwl7 B_WWL7 VSS {13f * wire_scale}
cb_wwld B_WWLD VSS {13f * wire_scale}

* driver for heavy lines
* Each line gets the smallest inverter with a clean edge, because a driver device costs as much
* run time as a slice device. These are the devices of sky130_fd_sc_hd__inv_2 as two nf=2
* instances, which ngspice evaluates as two devices where the kit cell has four.
.subckt strong_inverter A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends strong_inverter

* drive the control lines
xdrive_pre_n PRE_N_IN PRE_N VDD VSS strong_inverter
xdrive_popent POPENT_IN VSS VSS VDD VDD POPENT sky130_fd_sc_hd__inv_1
xdrive_popenb POPENB_IN VSS VSS VDD VDD POPENB sky130_fd_sc_hd__inv_1
xdrive_wen WEN_IN WEN VDD VSS strong_inverter
xdrive_clr CLR_IN CLR VDD VSS strong_inverter
xdrive_ht HT_IN VSS VSS VDD VDD HT sky130_fd_sc_hd__inv_1
xdrive_hb HB_IN VSS VSS VDD VDD HB sky130_fd_sc_hd__inv_1
xdrive_w0 W0_IN VSS VSS VDD VDD W0 sky130_fd_sc_hd__inv_1
xdrive_w1 W1_IN VSS VSS VDD VDD W1 sky130_fd_sc_hd__inv_1
xdrive_sae SAE_IN SAE VDD VSS strong_inverter
xdrive_iso ISO_IN VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_1
* ISO_N comes from ISO one gate later, as in the replica, so the latch header opens after its tail.
xdrive_iso_n ISO VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__inv_1
xdrive_rdt RDT_IN VSS VSS VDD VDD RDT sky130_fd_sc_hd__inv_1
xdrive_rdb RDB_IN VSS VSS VDD VDD RDB sky130_fd_sc_hd__inv_1

* drive the top word lines
xdrive_t_wwl0 T_WWL0_IN VSS VSS VDD VDD T_WWL0 sky130_fd_sc_hd__inv_1
xdrive_t_wwl1 T_WWL1_IN VSS VSS VDD VDD T_WWL1 sky130_fd_sc_hd__inv_1
xdrive_t_wwl2 T_WWL2_IN VSS VSS VDD VDD T_WWL2 sky130_fd_sc_hd__inv_1
xdrive_t_wwl3 T_WWL3_IN VSS VSS VDD VDD T_WWL3 sky130_fd_sc_hd__inv_1
xdrive_t_wwl4 T_WWL4_IN VSS VSS VDD VDD T_WWL4 sky130_fd_sc_hd__inv_1
xdrive_t_wwl5 T_WWL5_IN VSS VSS VDD VDD T_WWL5 sky130_fd_sc_hd__inv_1
xdrive_t_wwl6 T_WWL6_IN VSS VSS VDD VDD T_WWL6 sky130_fd_sc_hd__inv_1
xdrive_t_wwl7 T_WWL7_IN VSS VSS VDD VDD T_WWL7 sky130_fd_sc_hd__inv_1
xdrive_t_wwld T_WWLD_IN VSS VSS VDD VDD T_WWLD sky130_fd_sc_hd__inv_1
xdrive_t_rwlb0 T_RWLB0_IN VSS VSS VDD VDD T_RWLB0 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb1 T_RWLB1_IN VSS VSS VDD VDD T_RWLB1 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb2 T_RWLB2_IN VSS VSS VDD VDD T_RWLB2 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb3 T_RWLB3_IN VSS VSS VDD VDD T_RWLB3 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb4 T_RWLB4_IN VSS VSS VDD VDD T_RWLB4 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb5 T_RWLB5_IN VSS VSS VDD VDD T_RWLB5 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb6 T_RWLB6_IN VSS VSS VDD VDD T_RWLB6 sky130_fd_sc_hd__inv_1
xdrive_t_rwlb7 T_RWLB7_IN VSS VSS VDD VDD T_RWLB7 sky130_fd_sc_hd__inv_1
xdrive_t_rwlbd T_RWLBD_IN VSS VSS VDD VDD T_RWLBD sky130_fd_sc_hd__inv_1
* Each RWL is driven from its RWLB, as in the decoder, so RWLB always leads.
xdrive_t_rwl0 T_RWLB0 T_RWL0 VDD VSS strong_inverter
xdrive_t_rwl1 T_RWLB1 T_RWL1 VDD VSS strong_inverter
xdrive_t_rwl2 T_RWLB2 T_RWL2 VDD VSS strong_inverter
xdrive_t_rwl3 T_RWLB3 T_RWL3 VDD VSS strong_inverter
xdrive_t_rwl4 T_RWLB4 T_RWL4 VDD VSS strong_inverter
xdrive_t_rwl5 T_RWLB5 T_RWL5 VDD VSS strong_inverter
xdrive_t_rwl6 T_RWLB6 T_RWL6 VDD VSS strong_inverter
xdrive_t_rwl7 T_RWLB7 T_RWL7 VDD VSS strong_inverter
xdrive_t_rwld T_RWLBD T_RWLD VDD VSS strong_inverter

* drive the bottom word lines
xdrive_b_wwl0 B_WWL0_IN VSS VSS VDD VDD B_WWL0 sky130_fd_sc_hd__inv_1
xdrive_b_wwl1 B_WWL1_IN VSS VSS VDD VDD B_WWL1 sky130_fd_sc_hd__inv_1
xdrive_b_wwl2 B_WWL2_IN VSS VSS VDD VDD B_WWL2 sky130_fd_sc_hd__inv_1
xdrive_b_wwl3 B_WWL3_IN VSS VSS VDD VDD B_WWL3 sky130_fd_sc_hd__inv_1
xdrive_b_wwl4 B_WWL4_IN VSS VSS VDD VDD B_WWL4 sky130_fd_sc_hd__inv_1
xdrive_b_wwl5 B_WWL5_IN VSS VSS VDD VDD B_WWL5 sky130_fd_sc_hd__inv_1
xdrive_b_wwl6 B_WWL6_IN VSS VSS VDD VDD B_WWL6 sky130_fd_sc_hd__inv_1
xdrive_b_wwl7 B_WWL7_IN VSS VSS VDD VDD B_WWL7 sky130_fd_sc_hd__inv_1
xdrive_b_wwld B_WWLD_IN VSS VSS VDD VDD B_WWLD sky130_fd_sc_hd__inv_1
xdrive_b_rwlb0 B_RWLB0_IN VSS VSS VDD VDD B_RWLB0 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb1 B_RWLB1_IN VSS VSS VDD VDD B_RWLB1 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb2 B_RWLB2_IN VSS VSS VDD VDD B_RWLB2 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb3 B_RWLB3_IN VSS VSS VDD VDD B_RWLB3 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb4 B_RWLB4_IN VSS VSS VDD VDD B_RWLB4 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb5 B_RWLB5_IN VSS VSS VDD VDD B_RWLB5 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb6 B_RWLB6_IN VSS VSS VDD VDD B_RWLB6 sky130_fd_sc_hd__inv_1
xdrive_b_rwlb7 B_RWLB7_IN VSS VSS VDD VDD B_RWLB7 sky130_fd_sc_hd__inv_1
xdrive_b_rwlbd B_RWLBD_IN VSS VSS VDD VDD B_RWLBD sky130_fd_sc_hd__inv_1
xdrive_b_rwl0 B_RWLB0 B_RWL0 VDD VSS strong_inverter
xdrive_b_rwl1 B_RWLB1 B_RWL1 VDD VSS strong_inverter
xdrive_b_rwl2 B_RWLB2 B_RWL2 VDD VSS strong_inverter
xdrive_b_rwl3 B_RWLB3 B_RWL3 VDD VSS strong_inverter
xdrive_b_rwl4 B_RWLB4 B_RWL4 VDD VSS strong_inverter
xdrive_b_rwl5 B_RWLB5 B_RWL5 VDD VSS strong_inverter
xdrive_b_rwl6 B_RWLB6 B_RWL6 VDD VSS strong_inverter
xdrive_b_rwl7 B_RWLB7 B_RWL7 VDD VSS strong_inverter
xdrive_b_rwld B_RWLBD B_RWLD VDD VSS strong_inverter
