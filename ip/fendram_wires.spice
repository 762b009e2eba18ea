* fendram wire loads

* Estimated from a floorplan with a 20 um sense and control row between the halves and 10 um
* from each decoder to its array. Only the routes outside the drawn array stay here, and each
* capacitor goes once its block is drawn and extracted.
.subckt fendram_wires T_RBL0 T_RBL1 T_RBL2 T_RBL3 T_RBL4 T_RBL5 T_RBL6 T_RBL7 T_RBL8 T_RBL9 T_RBL10 T_RBL11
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
+ Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSS

* metal capacitance of the cap key
.param wire_scale = {sky130_fd_pr__model__cap_vpp_finger__cor}

* top bitlines
ct_rbl0 T_RBL0 VSS {1.4f * wire_scale}
ct_rbl1 T_RBL1 VSS {1.4f * wire_scale}
ct_rbl2 T_RBL2 VSS {1.4f * wire_scale}
ct_rbl3 T_RBL3 VSS {1.4f * wire_scale}
ct_rbl4 T_RBL4 VSS {1.4f * wire_scale}
ct_rbl5 T_RBL5 VSS {1.4f * wire_scale}
ct_rbl6 T_RBL6 VSS {1.4f * wire_scale}
ct_rbl7 T_RBL7 VSS {1.4f * wire_scale}
ct_rbl8 T_RBL8 VSS {1.4f * wire_scale}
ct_rbl9 T_RBL9 VSS {1.4f * wire_scale}
ct_rbl10 T_RBL10 VSS {1.4f * wire_scale}
ct_rbl11 T_RBL11 VSS {1.4f * wire_scale}
ct_rbl12 T_RBL12 VSS {1.4f * wire_scale}
ct_rbl13 T_RBL13 VSS {1.4f * wire_scale}
ct_rbl14 T_RBL14 VSS {1.4f * wire_scale}
ct_rbl15 T_RBL15 VSS {1.4f * wire_scale}
ct_wbl0 T_WBL0 VSS {1.2f * wire_scale}
ct_wbl1 T_WBL1 VSS {1.2f * wire_scale}
ct_wbl2 T_WBL2 VSS {1.2f * wire_scale}
ct_wbl3 T_WBL3 VSS {1.2f * wire_scale}
ct_wbl4 T_WBL4 VSS {1.2f * wire_scale}
ct_wbl5 T_WBL5 VSS {1.2f * wire_scale}
ct_wbl6 T_WBL6 VSS {1.2f * wire_scale}
ct_wbl7 T_WBL7 VSS {1.2f * wire_scale}
ct_wbl8 T_WBL8 VSS {1.2f * wire_scale}
ct_wbl9 T_WBL9 VSS {1.2f * wire_scale}
ct_wbl10 T_WBL10 VSS {1.2f * wire_scale}
ct_wbl11 T_WBL11 VSS {1.2f * wire_scale}
ct_wbl12 T_WBL12 VSS {1.2f * wire_scale}
ct_wbl13 T_WBL13 VSS {1.2f * wire_scale}
ct_wbl14 T_WBL14 VSS {1.2f * wire_scale}
ct_wbl15 T_WBL15 VSS {1.2f * wire_scale}
* read word lines
ct_rwl0 T_RWL0 VSS {2.5f * wire_scale}
ct_rwl1 T_RWL1 VSS {2.5f * wire_scale}
ct_rwl2 T_RWL2 VSS {2.5f * wire_scale}
ct_rwl3 T_RWL3 VSS {2.5f * wire_scale}
ct_rwl4 T_RWL4 VSS {2.5f * wire_scale}
ct_rwl5 T_RWL5 VSS {2.5f * wire_scale}
ct_rwl6 T_RWL6 VSS {2.5f * wire_scale}
ct_rwl7 T_RWL7 VSS {2.5f * wire_scale}
ct_rwld T_RWLD VSS {2.5f * wire_scale}
* boost and write word lines
ct_rwlb0 T_RWLB0 VSS {1.6f * wire_scale}
ct_rwlb1 T_RWLB1 VSS {1.6f * wire_scale}
ct_rwlb2 T_RWLB2 VSS {1.6f * wire_scale}
ct_rwlb3 T_RWLB3 VSS {1.6f * wire_scale}
ct_rwlb4 T_RWLB4 VSS {1.6f * wire_scale}
ct_rwlb5 T_RWLB5 VSS {1.6f * wire_scale}
ct_rwlb6 T_RWLB6 VSS {1.6f * wire_scale}
ct_rwlb7 T_RWLB7 VSS {1.6f * wire_scale}
ct_rwlbd T_RWLBD VSS {1.6f * wire_scale}
ct_wwl0 T_WWL0 VSS {1.6f * wire_scale}
ct_wwl1 T_WWL1 VSS {1.6f * wire_scale}
ct_wwl2 T_WWL2 VSS {1.6f * wire_scale}
ct_wwl3 T_WWL3 VSS {1.6f * wire_scale}
ct_wwl4 T_WWL4 VSS {1.6f * wire_scale}
ct_wwl5 T_WWL5 VSS {1.6f * wire_scale}
ct_wwl6 T_WWL6 VSS {1.6f * wire_scale}
ct_wwl7 T_WWL7 VSS {1.6f * wire_scale}
ct_wwld T_WWLD VSS {1.6f * wire_scale}

* bottom bitlines
cb_rbl0 B_RBL0 VSS {1.4f * wire_scale}
cb_rbl1 B_RBL1 VSS {1.4f * wire_scale}
cb_rbl2 B_RBL2 VSS {1.4f * wire_scale}
cb_rbl3 B_RBL3 VSS {1.4f * wire_scale}
cb_rbl4 B_RBL4 VSS {1.4f * wire_scale}
cb_rbl5 B_RBL5 VSS {1.4f * wire_scale}
cb_rbl6 B_RBL6 VSS {1.4f * wire_scale}
cb_rbl7 B_RBL7 VSS {1.4f * wire_scale}
cb_rbl8 B_RBL8 VSS {1.4f * wire_scale}
cb_rbl9 B_RBL9 VSS {1.4f * wire_scale}
cb_rbl10 B_RBL10 VSS {1.4f * wire_scale}
cb_rbl11 B_RBL11 VSS {1.4f * wire_scale}
cb_rbl12 B_RBL12 VSS {1.4f * wire_scale}
cb_rbl13 B_RBL13 VSS {1.4f * wire_scale}
cb_rbl14 B_RBL14 VSS {1.4f * wire_scale}
cb_rbl15 B_RBL15 VSS {1.4f * wire_scale}
cb_wbl0 B_WBL0 VSS {1.2f * wire_scale}
cb_wbl1 B_WBL1 VSS {1.2f * wire_scale}
cb_wbl2 B_WBL2 VSS {1.2f * wire_scale}
cb_wbl3 B_WBL3 VSS {1.2f * wire_scale}
cb_wbl4 B_WBL4 VSS {1.2f * wire_scale}
cb_wbl5 B_WBL5 VSS {1.2f * wire_scale}
cb_wbl6 B_WBL6 VSS {1.2f * wire_scale}
cb_wbl7 B_WBL7 VSS {1.2f * wire_scale}
cb_wbl8 B_WBL8 VSS {1.2f * wire_scale}
cb_wbl9 B_WBL9 VSS {1.2f * wire_scale}
cb_wbl10 B_WBL10 VSS {1.2f * wire_scale}
cb_wbl11 B_WBL11 VSS {1.2f * wire_scale}
cb_wbl12 B_WBL12 VSS {1.2f * wire_scale}
cb_wbl13 B_WBL13 VSS {1.2f * wire_scale}
cb_wbl14 B_WBL14 VSS {1.2f * wire_scale}
cb_wbl15 B_WBL15 VSS {1.2f * wire_scale}
* read word lines
cb_rwl0 B_RWL0 VSS {2.5f * wire_scale}
cb_rwl1 B_RWL1 VSS {2.5f * wire_scale}
cb_rwl2 B_RWL2 VSS {2.5f * wire_scale}
cb_rwl3 B_RWL3 VSS {2.5f * wire_scale}
cb_rwl4 B_RWL4 VSS {2.5f * wire_scale}
cb_rwl5 B_RWL5 VSS {2.5f * wire_scale}
cb_rwl6 B_RWL6 VSS {2.5f * wire_scale}
cb_rwl7 B_RWL7 VSS {2.5f * wire_scale}
cb_rwld B_RWLD VSS {2.5f * wire_scale}
* boost and write word lines
cb_rwlb0 B_RWLB0 VSS {1.6f * wire_scale}
cb_rwlb1 B_RWLB1 VSS {1.6f * wire_scale}
cb_rwlb2 B_RWLB2 VSS {1.6f * wire_scale}
cb_rwlb3 B_RWLB3 VSS {1.6f * wire_scale}
cb_rwlb4 B_RWLB4 VSS {1.6f * wire_scale}
cb_rwlb5 B_RWLB5 VSS {1.6f * wire_scale}
cb_rwlb6 B_RWLB6 VSS {1.6f * wire_scale}
cb_rwlb7 B_RWLB7 VSS {1.6f * wire_scale}
cb_rwlbd B_RWLBD VSS {1.6f * wire_scale}
cb_wwl0 B_WWL0 VSS {1.6f * wire_scale}
cb_wwl1 B_WWL1 VSS {1.6f * wire_scale}
cb_wwl2 B_WWL2 VSS {1.6f * wire_scale}
cb_wwl3 B_WWL3 VSS {1.6f * wire_scale}
cb_wwl4 B_WWL4 VSS {1.6f * wire_scale}
cb_wwl5 B_WWL5 VSS {1.6f * wire_scale}
cb_wwl6 B_WWL6 VSS {1.6f * wire_scale}
cb_wwl7 B_WWL7 VSS {1.6f * wire_scale}
cb_wwld B_WWLD VSS {1.6f * wire_scale}

* control lines
csae SAE VSS {25f * wire_scale}
ciso ISO VSS {25f * wire_scale}
ciso_n ISO_N VSS {25f * wire_scale}
cpre_n PRE_N VSS {40f * wire_scale}
cpopent POPENT VSS {12f * wire_scale}
cpopenb POPENB VSS {12f * wire_scale}
cwen WEN VSS {25f * wire_scale}
cclr CLR VSS {25f * wire_scale}
crdt RDT VSS {15f * wire_scale}
crdb RDB VSS {15f * wire_scale}
crdent RDENT VSS {10f * wire_scale}
crdenb RDENB VSS {10f * wire_scale}
cwpul WPUL VSS {10f * wire_scale}
cht HT VSS {20f * wire_scale}
chb HB VSS {20f * wire_scale}
caq0 AQ0 VSS {10f * wire_scale}
caq1 AQ1 VSS {10f * wire_scale}
caq2 AQ2 VSS {10f * wire_scale}
cact ACT VSS {10f * wire_scale}
cpw PW VSS {5f * wire_scale}
* write and read data
cw0 W0 VSS {10f * wire_scale}
cw1 W1 VSS {10f * wire_scale}
cw2 W2 VSS {10f * wire_scale}
cw3 W3 VSS {10f * wire_scale}
cw4 W4 VSS {10f * wire_scale}
cw5 W5 VSS {10f * wire_scale}
cw6 W6 VSS {10f * wire_scale}
cw7 W7 VSS {10f * wire_scale}
cw8 W8 VSS {10f * wire_scale}
cw9 W9 VSS {10f * wire_scale}
cw10 W10 VSS {10f * wire_scale}
cw11 W11 VSS {10f * wire_scale}
cw12 W12 VSS {10f * wire_scale}
cw13 W13 VSS {10f * wire_scale}
cw14 W14 VSS {10f * wire_scale}
cw15 W15 VSS {10f * wire_scale}
cq0 Q0 VSS {10f * wire_scale}
cq1 Q1 VSS {10f * wire_scale}
cq2 Q2 VSS {10f * wire_scale}
cq3 Q3 VSS {10f * wire_scale}
cq4 Q4 VSS {10f * wire_scale}
cq5 Q5 VSS {10f * wire_scale}
cq6 Q6 VSS {10f * wire_scale}
cq7 Q7 VSS {10f * wire_scale}
cq8 Q8 VSS {10f * wire_scale}
cq9 Q9 VSS {10f * wire_scale}
cq10 Q10 VSS {10f * wire_scale}
cq11 Q11 VSS {10f * wire_scale}
cq12 Q12 VSS {10f * wire_scale}
cq13 Q13 VSS {10f * wire_scale}
cq14 Q14 VSS {10f * wire_scale}
cq15 Q15 VSS {10f * wire_scale}
.ends fendram_wires
