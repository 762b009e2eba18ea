* fendram replica timing

* gates

* o21ai, Y = !((A1 | A2) & B1)
.subckt fendram_replica_o21ai A1 A2 B1 Y VDD VSS wn=1 wp=1
* pull-down, A1 next to Y
xmna1 Y A1 STACK_N VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmna2 Y A2 STACK_N VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb1 STACK_N B1 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
* pull-up
xmpb1 Y B1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpa2 STACK_P A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpa1 Y A1 STACK_P VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fendram_replica_o21ai

* fallback step: a nand that ACT_B holds high and a nor that ACT_N holds low
* Only the long nfet sets the delay, and it acts on the rising edge alone. Both gates return
* through short devices as soon as ACT falls, whatever state the step has reached.
.subckt fendram_replica_hold IN OUT ACT_B ACT_N VDD VSS l=2
* nand
xmnin MID IN STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnact STACK ACT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpact MID ACT_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpin MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cmid MID VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}

* nor, MID next to OUT
xmpact_n STACK_P ACT_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpmid OUT MID STACK_P VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnmid OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnact_n OUT ACT_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fendram_replica_hold

.subckt fendram_replica RRDEN ACT ACTD PW AWAKE RD TRIM0 TRIM1 TRIM2 SAE_TIMING SAE ISO ISO_N VDD VSS

* replica read word line: the decode gate and driver of a decoder row, so it falls with the data rows
xrsel RRDEN VDD VDD VDD SELECT_N VDD VSS fendram_decoder_nand4_2
* the other eight decode inputs and the wire that a half's read enable carries
cload_rrden RRDEN VSS 45f
xrdrv SELECT_N RWLBR RWLR VDD VSS fendram_decoder_read

* wake pulse
* Five delay cells end the rewrite inside the 6 ns that the datasheet allows from the SLEEP
* release to the first edge at ss, -40 C (doc/notes/wake-rewrite-margin.md).
xwk1 AWAKE VSS VSS VDD VDD WK1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk2 WK1 VSS VSS VDD VDD WK2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk3 WK2 VSS VSS VDD VDD WK3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk4 WK3 VSS VSS VDD VDD WK4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk5 WK4 VSS VSS VDD VDD WK5 sky130_fd_sc_hd__clkdlybuf4s50_1
xwkn WK5 VSS VSS VDD VDD WK5_N sky130_fd_sc_hd__inv_1
xwake AWAKE WK5_N VSS VSS VDD VDD WAKE sky130_fd_sc_hd__and2_1

* replica write word line, once in every cycle and once on wake, through a row's write driver
* The replica is rewritten as soon as SLEEP falls, so the first read after a long sleep takes
* its sense enable from the replica and not from the fallback.
* or2_1 sizes, into the write decode gate and the WBL gate
xwseln PW WAKE WSEL_N VDD VSS fendram_nor2 wn=0.42 wp=0.84
xwsel WSEL_N WSEL VDD VSS fendram_inv wn=0.65 wp=1
cwire_wsel WSEL VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}
xwdec WSEL VDD VDD VDD WRITE_SELECT_N VDD VSS fendram_decoder_nand4_4
xwdrv WRITE_SELECT_N WWLR VDD VSS fendram_decoder_write

* replica clear: ends three delay cells after WWLR has risen, as in the array
xwwd1 WWLR VSS VSS VDD VDD WWLR1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwwd2 WWLR1 VSS VSS VDD VDD WWLR2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwwd3 WWLR2 VSS VSS VDD VDD WWLR3 sky130_fd_sc_hd__clkdlybuf4s50_1
* minimum inverter, nand2_2 sizes into five cells and the WBL wire
xwwdn WWLR3 WWLR3_N VDD VSS fendram_inv wn=0.42 wp=0.42
xwbl WSEL WWLR3_N WBLR VDD VSS fendram_nand2 wn=1.3 wp=2
cwire_wwlr3_n WWLR3_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}

* replica cells: ordinary cells, cleared and rewritten to 1 by every replica write
xr0 WBLR RBLR WWLR RWLR RWLBR VSS fendram_cell
xr1 WBLR RBLR WWLR RWLR RWLBR VSS fendram_cell
xr2 WBLR RBLR WWLR RWLR RWLBR VSS fendram_cell
xr3 WBLR RBLR WWLR RWLR RWLBR VSS fendram_cell
xr4 WBLR RBLR WWLR RWLR RWLBR VSS fendram_cell

* rest of the replica row, holding 0, so its word lines carry the cells of a real row
xf0 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf1 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf2 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf3 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf4 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf5 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf6 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf7 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf8 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf9 VSS VDD WWLR RWLR RWLBR VSS fendram_cell
xf10 VSS VDD WWLR RWLR RWLBR VSS fendram_cell

* word-line wire of a row: the drawn array's extracted row and 10 um of route from the decoder
* These copy the extraction, which gives one capacitance at every corner, so they stay fixed and the
* replica keeps tracking the data rows.
cwire_rwlr RWLR VSS 15.8f
cwire_rwlbr RWLBR VSS 16.2f
cwire_wwlr WWLR VSS 16.5f

* bitline wire: the drawn array's extracted RBL wiring and the route into the sense row
cwire_rblr RBLR VSS 12.4f

* idle cells, so the bitline carries nine read-device drains as a real RBL does
xl0 VDD RBLR VSS VDD VSS VSS fendram_cell
xl1 VDD RBLR VSS VDD VSS VSS fendram_cell
xl2 VDD RBLR VSS VDD VSS VSS fendram_cell
xl3 VDD RBLR VSS VDD VSS VSS fendram_cell

* bitline periphery of a real RBL
* The array's own bitline pair and sense column, tied so that the pair switch stays open, the
* isolation passes, and the latch, header, WBL drivers and output stage draw nothing. The
* replica is read in every cycle, so both precharges end with ACTD and not with PRE_N.
xpair RBLR PAIRD WBL_IDLE0 WBL_IDLE1 VSS VSS ACTD VDD VSS VSS VSS VDD VDD VSS fendram_bitline_pair
xsense RBLR VDD Q_IDLE VSS VSS VDD ACTD VSS VSS VDD VSS fendram_sense_column

* trip inverter: a strong pfet puts the trip point near 0.6 VDD, so it fires on a smaller fall
xmtp TRIP RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn TRIP RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fallback: a replica that lost its charge (power-up) still ends the cycle, late
* The delay starts when ACTD rises and returns within two gates of ACT falling, so a fallback
* cycle leaves nothing high at the next edge. Three steps of 4 um keep it 1.4 times the
* replica's own ACT to SAE at ss, -40 C, the closest corner.
* The trip resets it as well, because a read that has tripped no longer needs it, and the
* long gates then switch in the first step only.
xtripn TRIP TRIP_N VDD VSS fendram_inv wn=0.42 wp=0.42
xactn ACT ACTD TRIP_N ACT_N VDD VSS fendram_nand3 wn=0.84 wp=0.65
xactb ACT_N ACT_B VDD VSS fendram_inv wn=0.84 wp=0.84
cwire_trip_n TRIP_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_act_n ACT_N VSS {3f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_act_b ACT_B VSS {3f * sky130_fd_pr__model__cap_vpp_finger__cor}
xto2 ACT_B TO2 ACT_B ACT_N VDD VSS fendram_replica_hold l=4
xto4 TO2 TO4 ACT_B ACT_N VDD VSS fendram_replica_hold l=4
xto8 TO4 TO8 ACT_B ACT_N VDD VSS fendram_replica_hold l=4
cwire_to2 TO2 VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_to4 TO4 VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_to8 TO8 VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}

* trim chain: seven steps after the trip, taps T0 (the trip) to T7
* Each step passes only while the selected tap is at or beyond it, so the steps past the tap
* stay still. Minimum nands, and 0.65/1.3 um inverters to drive the pass gates.
xt1 TRIP S0_N T1_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt1b T1_N T1 VDD VSS fendram_inv wn=0.65 wp=1.3
xt2 T1 PASS2 T2_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt2b T2_N T2 VDD VSS fendram_inv wn=0.65 wp=1.3
xt3 T2 PASS3 T3_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt3b T3_N T3 VDD VSS fendram_inv wn=0.65 wp=1.3
xt4 T3 PASS4 T4_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt4b T4_N T4 VDD VSS fendram_inv wn=0.65 wp=1.3
xt5 T4 PASS5 T5_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt5b T5_N T5 VDD VSS fendram_inv wn=0.65 wp=1.3
xt6 T5 PASS6 T6_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt6b T6_N T6 VDD VSS fendram_inv wn=0.65 wp=1.3
xt7 T6 PASS7 T7_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xt7b T7_N T7 VDD VSS fendram_inv wn=0.65 wp=1.3
cwire_t1 T1 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t2 T2 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t3 T3 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t4 T4 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t5 T5 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t6 T6 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_t7 T7 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}

* static one-hot decode of TRIM, off the timing path, minimum devices
xtn0 TRIM0 TRIM0_N VDD VSS fendram_inv wn=0.42 wp=0.42
xtn1 TRIM1 TRIM1_N VDD VSS fendram_inv wn=0.42 wp=0.42
xtn2 TRIM2 TRIM2_N VDD VSS fendram_inv wn=0.42 wp=0.42
xs0 TRIM2_N TRIM1_N TRIM0_N S0_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs1 TRIM2_N TRIM1_N TRIM0 S1_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs2 TRIM2_N TRIM1 TRIM0_N S2_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs3 TRIM2_N TRIM1 TRIM0 S3_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs4 TRIM2 TRIM1_N TRIM0_N S4_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs5 TRIM2 TRIM1_N TRIM0 S5_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs6 TRIM2 TRIM1 TRIM0_N S6_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xs7 TRIM2 TRIM1 TRIM0 S7_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
xsp0 S0_N S0 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp1 S1_N S1 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp2 S2_N S2 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp3 S3_N S3 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp4 S4_N S4 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp5 S5_N S5 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp6 S6_N S6 VDD VSS fendram_inv wn=0.42 wp=0.42
xsp7 S7_N S7 VDD VSS fendram_inv wn=0.42 wp=0.42

* steps in use: step k passes unless a tap below k is selected
xpass2n S0_N S1_N PASS2_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass2 PASS2_N PASS2 VDD VSS fendram_inv wn=0.42 wp=0.42
xpass3n PASS2 S2_N PASS3_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass3 PASS3_N PASS3 VDD VSS fendram_inv wn=0.42 wp=0.42
xpass4n PASS3 S3_N PASS4_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass4 PASS4_N PASS4 VDD VSS fendram_inv wn=0.42 wp=0.42
xpass5n PASS4 S4_N PASS5_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass5 PASS5_N PASS5 VDD VSS fendram_inv wn=0.42 wp=0.42
xpass6n PASS5 S5_N PASS6_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass6 PASS6_N PASS6 VDD VSS fendram_inv wn=0.42 wp=0.42
xpass7n PASS6 S6_N PASS7_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xpass7 PASS7_N PASS7 VDD VSS fendram_inv wn=0.42 wp=0.42

* tap select: one transmission gate per tap onto TSEL
* The select is static, so a pass gate costs the path no gate delay. 1 um halves settle
* TSEL's 20 fF within a tap step.
xgn0 TRIP S0 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp0 TRIP S0_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 T1 S1 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1 T1 S1_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 T2 S2 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 T2 S2_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3 T3 S3 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3 T3 S3_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn4 T4 S4 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp4 T4 S4_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn5 T5 S5 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp5 T5 S5_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn6 T6 S6 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp6 T6 S6_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn7 T7 S7 TSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp7 T7 S7_N TSEL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_tsel TSEL VSS {3f * sky130_fd_pr__model__cap_vpp_finger__cor}

* cycle timing: the control's pulse chain and read enables take SAE in every cycle
* into an inv_1, a dlygate4sd3 and 20 um of route
xst TSEL TO8 ACT TIMING_N VDD VSS fendram_replica_o21ai wn=0.65 wp=0.65
xsat TIMING_N SAE_TIMING VDD VSS fendram_inv wn=0.65 wp=1.3
cwire_timing_n TIMING_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwire_sae_timing SAE_TIMING VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}

* sense enable and isolation, in reads and refreshes only, cleared with ACT
* RD gates the cycle flag, which settles long before the trip, so the path from the tap to SAE
* keeps its one o21ai and the sense amplifiers and their 280 fF of enables stay still in writes.
xactrdn ACT RD ACT_READ_N VDD VSS fendram_nand2 wn=0.42 wp=0.42
xactrd ACT_READ_N ACT_READ VDD VSS fendram_inv wn=0.65 wp=0.65
cwire_act_read ACT_READ VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
* 3 um nfets in series drive the three drivers' 22 um of gate
xsa TSEL TO8 ACT_READ SAEI_N VDD VSS fendram_replica_o21ai wn=3 wp=1.5
cwire_saei_n SAEI_N VSS {3f * sky130_fd_pr__model__cap_vpp_finger__cor}
* Only the rising edges of SAE and ISO time the read, so their pfets take most of the width.
* The o21ai and an 8 um pfet lift SAE's 16 tails and 25 fF of wire 0.32 ns after TSEL at ss, -40 C.
xsae SAEI_N SAE VDD VSS fendram_inv wn=1.3 wp=8
* ISO carries 32 isolation pfets of 2/0.35, three times SAE's gate load
xiso SAEI_N ISO VDD VSS fendram_inv wn=1.3 wp=10
* ISO_N falls one stage after ISO rises, so the latch's header opens just after its tail
xisonp SAEI_N ISO_NP VDD VSS fendram_inv wn=0.42 wp=1.3
xison ISO_NP ISO_N VDD VSS fendram_inv wn=4 wp=2
cwire_iso_np ISO_NP VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_replica
