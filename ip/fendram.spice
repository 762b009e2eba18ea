* fendram top level

.include fendram_gates.spice
.include fendram_array.spice
.include fendram_bitline.spice
.include fendram_sense.spice
.include fendram_replica.spice
.include fendram_decoder.spice
.include fendram_control.spice
.include fendram_wires.spice

.subckt fendram CLK EN WE REF A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP TRIM0 TRIM1 TRIM2 VDD VSS

* control and timing
xctl CLK EN WE REF A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SLEEP SAE_TIMING Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AQ0 AQ1 AQ2 HT HB RDENT RDENB RDT RDB WPUL PRE_N POPENT POPENB WEN CLR W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ ACT ACTD RRDEN PW AWAKE T_WWLD B_WWLD T_WWLON B_WWLON RD VDD VSS fendram_control
xrep RRDEN ACT ACTD PW AWAKE RD TRIM0 TRIM1 TRIM2 SAE_TIMING SAE ISO ISO_N VDD VSS fendram_replica

* top half
xdecT AQ0 AQ1 AQ2 HT HB RDENT RDENB WPUL
+ T_RWL0 T_RWL1 T_RWL2 T_RWL3 T_RWL4 T_RWL5 T_RWL6 T_RWL7 T_RWLD
+ T_RWLB0 T_RWLB1 T_RWLB2 T_RWLB3 T_RWLB4 T_RWLB5 T_RWLB6 T_RWLB7 T_RWLBD
+ T_WWL0 T_WWL1 T_WWL2 T_WWL3 T_WWL4 T_WWL5 T_WWL6 T_WWL7 T_WWLD T_WWLON VDD VSS fendram_decoder
xarrT T_RBL0 T_RBL1 T_RBL2 T_RBL3 T_RBL4 T_RBL5 T_RBL6 T_RBL7 T_RBL8 T_RBL9 T_RBL10 T_RBL11 T_RBL12 T_RBL13 T_RBL14 T_RBL15
+ T_WBL0 T_WBL1 T_WBL2 T_WBL3 T_WBL4 T_WBL5 T_WBL6 T_WBL7 T_WBL8 T_WBL9 T_WBL10 T_WBL11 T_WBL12 T_WBL13 T_WBL14 T_WBL15
+ T_WWL0 T_WWL1 T_WWL2 T_WWL3 T_WWL4 T_WWL5 T_WWL6 T_WWL7 T_WWLD
+ T_RWL0 T_RWL1 T_RWL2 T_RWL3 T_RWL4 T_RWL5 T_RWL6 T_RWL7 T_RWLD
+ T_RWLB0 T_RWLB1 T_RWLB2 T_RWLB3 T_RWLB4 T_RWLB5 T_RWLB6 T_RWLB7 T_RWLBD VSS fendram_array
xblT T_RBL0 T_RBL1 T_RBL2 T_RBL3 T_RBL4 T_RBL5 T_RBL6 T_RBL7 T_RBL8 T_RBL9 T_RBL10 T_RBL11 T_RBL12 T_RBL13 T_RBL14 T_RBL15
+ T_WBL0 T_WBL1 T_WBL2 T_WBL3 T_WBL4 T_WBL5 T_WBL6 T_WBL7 T_WBL8 T_WBL9 T_WBL10 T_WBL11 T_WBL12 T_WBL13 T_WBL14 T_WBL15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ PRE_N POPENT WEN CLR HT HB VDD VSS fendram_bitline

* bottom half
xdecB AQ0 AQ1 AQ2 HB HT RDENB RDENT WPUL
+ B_RWL0 B_RWL1 B_RWL2 B_RWL3 B_RWL4 B_RWL5 B_RWL6 B_RWL7 B_RWLD
+ B_RWLB0 B_RWLB1 B_RWLB2 B_RWLB3 B_RWLB4 B_RWLB5 B_RWLB6 B_RWLB7 B_RWLBD
+ B_WWL0 B_WWL1 B_WWL2 B_WWL3 B_WWL4 B_WWL5 B_WWL6 B_WWL7 B_WWLD B_WWLON VDD VSS fendram_decoder
xarrB B_RBL0 B_RBL1 B_RBL2 B_RBL3 B_RBL4 B_RBL5 B_RBL6 B_RBL7 B_RBL8 B_RBL9 B_RBL10 B_RBL11 B_RBL12 B_RBL13 B_RBL14 B_RBL15
+ B_WBL0 B_WBL1 B_WBL2 B_WBL3 B_WBL4 B_WBL5 B_WBL6 B_WBL7 B_WBL8 B_WBL9 B_WBL10 B_WBL11 B_WBL12 B_WBL13 B_WBL14 B_WBL15
+ B_WWL0 B_WWL1 B_WWL2 B_WWL3 B_WWL4 B_WWL5 B_WWL6 B_WWL7 B_WWLD
+ B_RWL0 B_RWL1 B_RWL2 B_RWL3 B_RWL4 B_RWL5 B_RWL6 B_RWL7 B_RWLD
+ B_RWLB0 B_RWLB1 B_RWLB2 B_RWLB3 B_RWLB4 B_RWLB5 B_RWLB6 B_RWLB7 B_RWLBD VSS fendram_array
xblB B_RBL0 B_RBL1 B_RBL2 B_RBL3 B_RBL4 B_RBL5 B_RBL6 B_RBL7 B_RBL8 B_RBL9 B_RBL10 B_RBL11 B_RBL12 B_RBL13 B_RBL14 B_RBL15
+ B_WBL0 B_WBL1 B_WBL2 B_WBL3 B_WBL4 B_WBL5 B_WBL6 B_WBL7 B_WBL8 B_WBL9 B_WBL10 B_WBL11 B_WBL12 B_WBL13 B_WBL14 B_WBL15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ PRE_N POPENB WEN CLR HB HT VDD VSS fendram_bitline

* sense amplifiers between the halves
xsa T_RBL0 T_RBL1 T_RBL2 T_RBL3 T_RBL4 T_RBL5 T_RBL6 T_RBL7 T_RBL8 T_RBL9 T_RBL10 T_RBL11 T_RBL12 T_RBL13 T_RBL14 T_RBL15
+ B_RBL0 B_RBL1 B_RBL2 B_RBL3 B_RBL4 B_RBL5 B_RBL6 B_RBL7 B_RBL8 B_RBL9 B_RBL10 B_RBL11 B_RBL12 B_RBL13 B_RBL14 B_RBL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SAE ISO ISO_N PRE_N RDT RDB VDD VSS fendram_sense

* wire loads of the floorplan
* each WWLON runs about 60 um from its decoder to the control row
cwire_t_wwlon T_WWLON VSS {10f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_b_wwlon B_WWLON VSS {10f * sky130_fd_pr__model__cap_vpp_finger__cor}
xwire T_RBL0 T_RBL1 T_RBL2 T_RBL3 T_RBL4 T_RBL5 T_RBL6 T_RBL7 T_RBL8 T_RBL9 T_RBL10 T_RBL11
+ T_RBL12 T_RBL13 T_RBL14 T_RBL15 T_WBL0 T_WBL1 T_WBL2 T_WBL3 T_WBL4 T_WBL5 T_WBL6 T_WBL7
+ T_WBL8 T_WBL9 T_WBL10 T_WBL11 T_WBL12 T_WBL13 T_WBL14 T_WBL15 T_RWL0 T_RWL1 T_RWL2 T_RWL3
+ T_RWL4 T_RWL5 T_RWL6 T_RWL7 T_RWLD T_RWLB0 T_RWLB1 T_RWLB2 T_RWLB3 T_RWLB4 T_RWLB5 T_RWLB6
+ T_RWLB7 T_RWLBD T_WWL0 T_WWL1 T_WWL2 T_WWL3 T_WWL4 T_WWL5 T_WWL6 T_WWL7 T_WWLD B_RBL0
+ B_RBL1 B_RBL2 B_RBL3 B_RBL4 B_RBL5 B_RBL6 B_RBL7 B_RBL8 B_RBL9 B_RBL10 B_RBL11 B_RBL12
+ B_RBL13 B_RBL14 B_RBL15 B_WBL0 B_WBL1 B_WBL2 B_WBL3 B_WBL4 B_WBL5 B_WBL6 B_WBL7 B_WBL8
+ B_WBL9 B_WBL10 B_WBL11 B_WBL12 B_WBL13 B_WBL14 B_WBL15 B_RWL0 B_RWL1 B_RWL2 B_RWL3 B_RWL4
+ B_RWL5 B_RWL6 B_RWL7 B_RWLD B_RWLB0 B_RWLB1 B_RWLB2 B_RWLB3 B_RWLB4 B_RWLB5 B_RWLB6 B_RWLB7
+ B_RWLBD B_WWL0 B_WWL1 B_WWL2 B_WWL3 B_WWL4 B_WWL5 B_WWL6 B_WWL7 B_WWLD SAE ISO ISO_N
+ PRE_N POPENT POPENB WEN CLR RDT RDB RDENT RDENB WPUL HT HB AQ0 AQ1
+ AQ2 ACT PW W0 W1 W2 W3 W4 W5 W6 W7
+ W8 W9 W10 W11 W12 W13 W14 W15 Q0 Q1 Q2 Q3
+ Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSS fendram_wires
.ends fendram
