* fendram replica timing

.subckt fendram_replica RRDEN ACT ACTD PW AWAKE RD TRIM0 TRIM1 TRIM2 SAE_TIMING SAE ISO ISO_N VDD VSS

* replica read word line: the decode gate and driver of a decoder row, so it falls with the data rows
xrsel RRDEN VDD VDD VDD SELECT_N VDD VSS fendram_decoder_nand4_2
* the other eight decode inputs and the wire that a half's read enable carries
cload_rrden RRDEN VSS 45f
xrdrv SELECT_N RWLBR RWLR VDD VSS fendram_decoder_read

* wake pulse
* Six delay cells end the rewrite inside the 6 ns that the datasheet allows from the SLEEP release
* to the first edge at ss, -40 C. Eight, as long as a cycle's write pulse, ended it 0.4 ns late.
xwk1 AWAKE VSS VSS VDD VDD WK1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk2 WK1 VSS VSS VDD VDD WK2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk3 WK2 VSS VSS VDD VDD WK3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk4 WK3 VSS VSS VDD VDD WK4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk5 WK4 VSS VSS VDD VDD WK5 sky130_fd_sc_hd__clkdlybuf4s50_1
xwk6 WK5 VSS VSS VDD VDD WK6 sky130_fd_sc_hd__clkdlybuf4s50_1
xwkn WK6 VSS VSS VDD VDD WK6_N sky130_fd_sc_hd__inv_1
xwake AWAKE WK6_N VSS VSS VDD VDD WAKE sky130_fd_sc_hd__and2_1

* replica write word line, once in every cycle and once on wake, through a row's write driver
* The replica is rewritten as soon as SLEEP falls, so the first read after a long sleep takes
* its sense enable from the replica and not from the fallback.
xwsel PW WAKE VSS VSS VDD VDD WSEL sky130_fd_sc_hd__or2_1
xwdec WSEL VDD VDD VDD WRITE_SELECT_N VDD VSS fendram_decoder_nand4_4
xwdrv WRITE_SELECT_N WWLR VDD VSS fendram_decoder_write

* replica clear: ends three delay cells after WWLR has risen, as in the array
xwwd1 WWLR VSS VSS VDD VDD WWLR1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwwd2 WWLR1 VSS VSS VDD VDD WWLR2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwwd3 WWLR2 VSS VSS VDD VDD WWLR3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwwdn WWLR3 VSS VSS VDD VDD WWLR3_N sky130_fd_sc_hd__inv_1
xwbl WSEL WWLR3_N VSS VSS VDD VDD WBLR sky130_fd_sc_hd__nand2_2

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
* Eight clkdlybuf4s50 cells (5.0 ns at ss, -40 C, 2.2 ns at ff, 85 C), 1.5 times the 3.4 ns
* from ACT to the replica's tap at ss, -40 C. Ten dlygate4sd3 cells came within 0.01 ns of the
* replica's own SAE there, because that cell is faster at ss, -40 C than at tt.
* The falling clock edge, tried in its place, ended the pulse chain after the next rising edge.
xto1 ACT VSS VSS VDD VDD TO1 sky130_fd_sc_hd__clkdlybuf4s50_1
xto2 TO1 VSS VSS VDD VDD TO2 sky130_fd_sc_hd__clkdlybuf4s50_1
xto3 TO2 VSS VSS VDD VDD TO3 sky130_fd_sc_hd__clkdlybuf4s50_1
xto4 TO3 VSS VSS VDD VDD TO4 sky130_fd_sc_hd__clkdlybuf4s50_1
xto5 TO4 VSS VSS VDD VDD TO5 sky130_fd_sc_hd__clkdlybuf4s50_1
xto6 TO5 VSS VSS VDD VDD TO6 sky130_fd_sc_hd__clkdlybuf4s50_1
xto7 TO6 VSS VSS VDD VDD TO7 sky130_fd_sc_hd__clkdlybuf4s50_1
xto8 TO7 VSS VSS VDD VDD TO8 sky130_fd_sc_hd__clkdlybuf4s50_1

* trim chain: seven buffer steps after the trip, taps T0 to T7
xt1 TRIP VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xt2 T1 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xt3 T2 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xt4 T3 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xt5 T4 VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_1
xt6 T5 VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_1
xt7 T6 VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_1

* static one-hot decode of TRIM, off the timing path
xtn0 TRIM0 VSS VSS VDD VDD TRIM0_N sky130_fd_sc_hd__inv_1
xtn1 TRIM1 VSS VSS VDD VDD TRIM1_N sky130_fd_sc_hd__inv_1
xtn2 TRIM2 VSS VSS VDD VDD TRIM2_N sky130_fd_sc_hd__inv_1
xs0 TRIM2_N TRIM1_N TRIM0_N VSS VSS VDD VDD S0 sky130_fd_sc_hd__and3_1
xs1 TRIM2_N TRIM1_N TRIM0 VSS VSS VDD VDD S1 sky130_fd_sc_hd__and3_1
xs2 TRIM2_N TRIM1 TRIM0_N VSS VSS VDD VDD S2 sky130_fd_sc_hd__and3_1
xs3 TRIM2_N TRIM1 TRIM0 VSS VSS VDD VDD S3 sky130_fd_sc_hd__and3_1
xs4 TRIM2 TRIM1_N TRIM0_N VSS VSS VDD VDD S4 sky130_fd_sc_hd__and3_1
xs5 TRIM2 TRIM1_N TRIM0 VSS VSS VDD VDD S5 sky130_fd_sc_hd__and3_1
xs6 TRIM2 TRIM1 TRIM0_N VSS VSS VDD VDD S6 sky130_fd_sc_hd__and3_1
xs7 TRIM2 TRIM1 TRIM0 VSS VSS VDD VDD S7 sky130_fd_sc_hd__and3_1

* tap select in two gate levels, so the fixed part of the trip-to-SAE delay stays short
xg01 TRIP S0 T1 S1 VSS VSS VDD VDD G01_N sky130_fd_sc_hd__a22oi_1
xg23 T2 S2 T3 S3 VSS VSS VDD VDD G23_N sky130_fd_sc_hd__a22oi_1
xg45 T4 S4 T5 S5 VSS VSS VDD VDD G45_N sky130_fd_sc_hd__a22oi_1
xg67 T6 S6 T7 S7 VSS VSS VDD VDD G67_N sky130_fd_sc_hd__a22oi_1
* TSEL drives the sense and the cycle-timing gates, so it is the x2 cell
xtsel G01_N G23_N G45_N G67_N VSS VSS VDD VDD TSEL sky130_fd_sc_hd__nand4_2

* cycle timing: the control's pulse chain and read enables take SAE in every cycle
xst TSEL TO8 ACT VSS VSS VDD VDD TIMING_N sky130_fd_sc_hd__o21ai_1
xsat TIMING_N VSS VSS VDD VDD SAE_TIMING sky130_fd_sc_hd__inv_2

* sense enable and isolation, in reads and refreshes only, cleared with ACT
* RD gates the cycle flag, which settles long before the trip, so the path from the tap to SAE
* keeps its one o21ai and the sense amplifiers and their 280 fF of enables stay still in writes.
xactrd ACT RD VSS VSS VDD VDD ACT_READ sky130_fd_sc_hd__and2_1
xsa TSEL TO8 ACT_READ VSS VSS VDD VDD SAEI_N sky130_fd_sc_hd__o21ai_2
xsae SAEI_N VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_8
xiso SAEI_N VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_8
* ISO_N falls one stage after ISO rises, so the latch's header opens just after its tail
xison SAEI_N VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__buf_8
.ends fendram_replica
