* fendram control

.subckt fendram_control CLK EN WE REF A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SLEEP SAE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AQ0 AQ1 AQ2 HT HB RDENT RDENB RDT RDB WPUL PRE_N POPENT POPENB WEN CLR W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ ACT ACTD RRDEN PW AWAKE T_WWLD B_WWLD T_WWLON B_WWLON RD VDD VSS

* clock gate: SLEEP is latched while CLK is low, so the clock stops and restarts at a low phase
xslpn SLEEP VSS VSS VDD VDD AWAKE sky130_fd_sc_hd__inv_2
xgate CLK AWAKE VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
xclk1 GCLK VSS VSS VDD VDD GCLKA sky130_fd_sc_hd__buf_8

* data registers clock only in write cycles, which saves their clock power in reads and refreshes
xdataen AWAKE EN WE VSS VSS VDD VDD DATA_ENABLE sky130_fd_sc_hd__and3_1
xdatagate CLK DATA_ENABLE VSS VSS VDD VDD GCLKD sky130_fd_sc_hd__dlclkp_1
xclk2 GCLKD VSS VSS VDD VDD GCLKB sky130_fd_sc_hd__buf_8

* input registers
xra0 GCLKA A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
xra1 GCLKA A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
xra2 GCLKA A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_1
xra3 GCLKA A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_1
xrwe GCLKA WE VSS VSS VDD VDD WEQ sky130_fd_sc_hd__dfxtp_1
xrref GCLKA REF VSS VSS VDD VDD REFQ sky130_fd_sc_hd__dfxtp_1
xrdat0 GCLKB D0 VSS VSS VDD VDD DQ0 sky130_fd_sc_hd__dfxtp_1
xrdat1 GCLKB D1 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__dfxtp_1
xrdat2 GCLKB D2 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__dfxtp_1
xrdat3 GCLKB D3 VSS VSS VDD VDD DQ3 sky130_fd_sc_hd__dfxtp_1
xrdat4 GCLKB D4 VSS VSS VDD VDD DQ4 sky130_fd_sc_hd__dfxtp_1
xrdat5 GCLKB D5 VSS VSS VDD VDD DQ5 sky130_fd_sc_hd__dfxtp_1
xrdat6 GCLKB D6 VSS VSS VDD VDD DQ6 sky130_fd_sc_hd__dfxtp_1
xrdat7 GCLKB D7 VSS VSS VDD VDD DQ7 sky130_fd_sc_hd__dfxtp_1
xrdat8 GCLKB D8 VSS VSS VDD VDD DQ8 sky130_fd_sc_hd__dfxtp_1
xrdat9 GCLKB D9 VSS VSS VDD VDD DQ9 sky130_fd_sc_hd__dfxtp_1
xrdat10 GCLKB D10 VSS VSS VDD VDD DQ10 sky130_fd_sc_hd__dfxtp_1
xrdat11 GCLKB D11 VSS VSS VDD VDD DQ11 sky130_fd_sc_hd__dfxtp_1
xrdat12 GCLKB D12 VSS VSS VDD VDD DQ12 sky130_fd_sc_hd__dfxtp_1
xrdat13 GCLKB D13 VSS VSS VDD VDD DQ13 sky130_fd_sc_hd__dfxtp_1
xrdat14 GCLKB D14 VSS VSS VDD VDD DQ14 sky130_fd_sc_hd__dfxtp_1
xrdat15 GCLKB D15 VSS VSS VDD VDD DQ15 sky130_fd_sc_hd__dfxtp_1

* cycle flag
xract GCLKA EN DONE_N VSS VSS VDD VDD ACT sky130_fd_sc_hd__dfrtp_4

* operation and half
xweqn WEQ VSS VSS VDD VDD WE_N sky130_fd_sc_hd__inv_1
xrdop WE_N REFQ VSS VSS VDD VDD RD sky130_fd_sc_hd__or2_1
xwr1 WEQ REFQ VSS VSS VDD VDD WR sky130_fd_sc_hd__or2_1
* HT and HB each carry the decoders, 32 bitline gates and the sense select, about 150 fF
xht AQ3 VSS VSS VDD VDD HT sky130_fd_sc_hd__inv_8
xhb AQ3 VSS VSS VDD VDD HB sky130_fd_sc_hd__buf_8

* data-half pair switches open for the whole cycle
xpot ACT HT VSS VSS VDD VDD POPENT sky130_fd_sc_hd__and2_4
xpob ACT HB VSS VSS VDD VDD POPENB sky130_fd_sc_hd__and2_4

* Precharge ends one delay cell (0.18 ns at ss, -40 C) after the data half's pair switches have opened, so it absorbs their gate
* kick on the data RBLs. Timing it from ACT alone let a late half select open them after the precharge.
xopen POPENT POPENB VSS VSS VDD VDD OPEN sky130_fd_sc_hd__or2_1
xpred OPEN VSS VSS VDD VDD ACTD sky130_fd_sc_hd__dlygate4sd1_1
* The bitlines stay precharged through write cycles, where nothing reads them, so PRE_N and its
* 170 fF move only in reads and refreshes. The replica takes ACTD itself.
xpren ACTD RD VSS VSS VDD VDD PRE_GATE_N sky130_fd_sc_hd__nand2_2
xpre PRE_GATE_N VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__inv_8

* read windows, after the precharge has ended, and cleared with ACT itself
* Clearing them with SAE alone let the late ACTD raise them again after SAE fell at the end of the cycle.
xsaen SAE VSS VSS VDD VDD SAE_N sky130_fd_sc_hd__inv_1
xrdt RD HT VSS VSS VDD VDD RDT sky130_fd_sc_hd__and2_4
xrdb RD HB VSS VSS VDD VDD RDB sky130_fd_sc_hd__and2_4
* each drives 8 decode gates of its own half, the far half's dummy decode gate and 10 fF of wire
xrdent ACTD ACT SAE_N RDT VSS VSS VDD VDD RDENT sky130_fd_sc_hd__and4_4
xrdenb ACTD ACT SAE_N RDB VSS VSS VDD VDD RDENB sky130_fd_sc_hd__and4_4

* the replica's read window, in every cycle, from the same gate as a half's
xrrden ACTD ACT SAE_N VDD VSS VSS VDD VDD RRDEN sky130_fd_sc_hd__and4_4

* pulse chain from SAE: write start, end of pulse
* The sense latch resolves within 0.5 ns of SAE at ss, so Q is valid before the first WBL leaves its clear.
* The pulse uses clkdlybuf4s50 cells, whose delay follows the write device's speed across corners
* (0.63 ns at ss, -40 C, 0.27 ns at ff, 85 C), where a dlygate4sd3 is faster at ss than at tt.
xpc1 SAE VSS VSS VDD VDD PX1 sky130_fd_sc_hd__dlygate4sd3_1
xpc2 PX1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__dlygate4sd1_1
xpc3 P1 VSS VSS VDD VDD PY1 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc4 PY1 VSS VSS VDD VDD PY2 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc5 PY2 VSS VSS VDD VDD PY3 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc6 PY3 VSS VSS VDD VDD PY4 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc7 PY4 VSS VSS VDD VDD PY5 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc8 PY5 VSS VSS VDD VDD PY6 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc9 PY6 VSS VSS VDD VDD PY7 sky130_fd_sc_hd__clkdlybuf4s50_1
xpc10 PY7 VSS VSS VDD VDD P3 sky130_fd_sc_hd__clkdlybuf4s50_1
xp3n P3 VSS VSS VDD VDD P3_N sky130_fd_sc_hd__inv_2

* cycle flag clear
* ACT is reset by a pulse of two delay cells from the rise of P3. P3 itself stays high until the
* chain has run down behind ACT, which after a fallback cycle held the reset almost to the next edge.
xp3d1 P3_N VSS VSS VDD VDD P3_NX sky130_fd_sc_hd__clkdlybuf4s50_1
xp3d2 P3_NX VSS VSS VDD VDD P3_ND sky130_fd_sc_hd__clkdlybuf4s50_1
xdone P3 P3_ND VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__nand2_1

* word-line pulse for the row and the far dummy row, on writes and refreshes
xwpul P1 P3_N WR VSS VSS VDD VDD WPUL sky130_fd_sc_hd__and3_4

* replica cells are rewritten in every cycle with the same pulse
xpw P1 P3_N VSS VSS VDD VDD PW sky130_fd_sc_hd__and2_1

* WBL drive
* WEN rises with the pulse and falls only once WWLON of both halves is low, so the WBLs are
* released from the word lines themselves. WEN and CLR each carry about 80 fF in each half.
xwena PW T_WWLON B_WWLON WR VSS VSS VDD VDD WENI sky130_fd_sc_hd__o31a_1
xwen WENI VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_8

* The clear ends three delay cells (1.9 ns at ss, -40 C, 0.8 ns at ff, 85 C) after the far dummy
* WWL has risen, so a cell that starts at 0.7 VDD is below 0.1 V when its 1 is written. A fixed
* delay from the pulse chain ended it before the word lines were up at ss, -40 C, and two cells
* left 119 mV at ff with the MIM high, where the data WWL rises 0.14 ns after the dummy's. The
* pulse chain has one cell more to give that time back to the write. P3 holds the clear off
* until ACT has fallen, and WR keeps CLR still in read cycles.
xwup T_WWLD B_WWLD VSS VSS VDD VDD WUP sky130_fd_sc_hd__or2_1
xwupd1 WUP VSS VSS VDD VDD WUPD1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwupd2 WUPD1 VSS VSS VDD VDD WUPD2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwupd3 WUPD2 VSS VSS VDD VDD WUPD sky130_fd_sc_hd__clkdlybuf4s50_1
xclrn WUPD P3 WR VSS VSS VDD VDD CLR_N sky130_fd_sc_hd__o21a_1
xclr CLR_N VSS VSS VDD VDD CLR sky130_fd_sc_hd__inv_8

* write data: D, or the read-back word on a refresh
xwm0 DQ0 Q0 REFQ VSS VSS VDD VDD W0 sky130_fd_sc_hd__mux2_1
xwm1 DQ1 Q1 REFQ VSS VSS VDD VDD W1 sky130_fd_sc_hd__mux2_1
xwm2 DQ2 Q2 REFQ VSS VSS VDD VDD W2 sky130_fd_sc_hd__mux2_1
xwm3 DQ3 Q3 REFQ VSS VSS VDD VDD W3 sky130_fd_sc_hd__mux2_1
xwm4 DQ4 Q4 REFQ VSS VSS VDD VDD W4 sky130_fd_sc_hd__mux2_1
xwm5 DQ5 Q5 REFQ VSS VSS VDD VDD W5 sky130_fd_sc_hd__mux2_1
xwm6 DQ6 Q6 REFQ VSS VSS VDD VDD W6 sky130_fd_sc_hd__mux2_1
xwm7 DQ7 Q7 REFQ VSS VSS VDD VDD W7 sky130_fd_sc_hd__mux2_1
xwm8 DQ8 Q8 REFQ VSS VSS VDD VDD W8 sky130_fd_sc_hd__mux2_1
xwm9 DQ9 Q9 REFQ VSS VSS VDD VDD W9 sky130_fd_sc_hd__mux2_1
xwm10 DQ10 Q10 REFQ VSS VSS VDD VDD W10 sky130_fd_sc_hd__mux2_1
xwm11 DQ11 Q11 REFQ VSS VSS VDD VDD W11 sky130_fd_sc_hd__mux2_1
xwm12 DQ12 Q12 REFQ VSS VSS VDD VDD W12 sky130_fd_sc_hd__mux2_1
xwm13 DQ13 Q13 REFQ VSS VSS VDD VDD W13 sky130_fd_sc_hd__mux2_1
xwm14 DQ14 Q14 REFQ VSS VSS VDD VDD W14 sky130_fd_sc_hd__mux2_1
xwm15 DQ15 Q15 REFQ VSS VSS VDD VDD W15 sky130_fd_sc_hd__mux2_1
.ends fendram_control
