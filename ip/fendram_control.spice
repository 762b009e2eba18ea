* fendram control

* Every diffusion is 0.29 um long, as in ip/fendram_gates.spice, and each internal node of a
* register or gate carries 0.5 fF of wire.

* clock gate
* The enable is latched while CLK is low and gates CLK in a nand, so CKN only moves at a low phase.
.subckt fendram_control_gate ENABLE_N CLK CLK_N CKN VDD VSS wn=1 wp=1
* latch, transparent while CLK is low
xmtn ENABLE_N CLK_N HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp ENABLE_N CLK HOLD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch HOLD ENABLE VDD VSS fendram_inv wn=0.42 wp=0.64
xmfp1 KEEP_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp2 HOLD CLK_N KEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn2 HOLD CLK KEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn1 KEEP_N ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clock nand, CLK next to the output
xgate CLK ENABLE CKN VDD VSS fendram_nand2 wn={wn} wp={wp}
chold HOLD VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cenable ENABLE VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_control_gate

* register
* Master transparent while CKN is high, slave while CKP is high. The slave is a clocked inverter
* from the master node, so its output rises as soon as CKN falls, one stage ahead of CKP.
.subckt fendram_control_register D Q Q_N CKN CKP VDD VSS wn=0.42 wp=0.64 wc=0.42
* master
xmtn D CKN MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp D CKP MASTER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster MASTER MASTER_N VDD VSS fendram_inv wn=0.42 wp=0.42
xmmp1 MKEEP_P MASTER_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmp2 MASTER CKN MKEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmn2 MASTER CKP MKEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmn1 MKEEP_N MASTER_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave input, wc wide
xmsp1 SPASS_P MASTER VDD VDD sky130_fd_pr__pfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xmsp2 Q_N CKN SPASS_P VDD sky130_fd_pr__pfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xmsn2 Q_N CKP SPASS_N VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xmsn1 SPASS_N MASTER VSS VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
* slave keeper, from the output
xmkp1 SKEEP_P Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 Q_N CKP SKEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2 Q_N CKN SKEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn1 SKEEP_N Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output, wn and wp wide
xout Q_N Q VDD VSS fendram_inv wn={wn} wp={wp}
cmaster MASTER VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cmaster_n MASTER_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cq_n Q_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_control_register

* cycle flag
* It takes the active-low enable and gives the flag at the slave node. DONE clears the master
* through its keeper and the slave through its own, so a clear in either clock phase holds.
.subckt fendram_control_flag D_N DONE FLAG FLAG_N CKN CKP VDD VSS
* master
xmtn D_N CKN MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp D_N CKP MASTER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master nor: DONE forces 0 here, and the keeper then holds the master at 1
xmnor MASTER DONE MASTER_N VDD VSS fendram_nor2 wn=0.42 wp=0.84
xmmp1 MKEEP_P MASTER_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmp2 MASTER CKN MKEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmn2 MASTER CKP MKEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmn1 MKEEP_N MASTER_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave input: 2 um pfets set FLAG with CKN, one stage ahead of CKP
xmsp1 SPASS_P MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 FLAG CKN SPASS_P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 FLAG CKP SPASS_N VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmsn1 SPASS_N MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* slave keeper: a clocked nor of FLAG_N and DONE
xmkp1 SKEEP_P1 CKP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 SKEEP_P2 FLAG_N SKEEP_P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp3 FLAG DONE SKEEP_P2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn3 FLAG CKN SKEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn1 SKEEP_N FLAG_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The clear must not wait for CKN, so its nfet goes straight to VSS.
xmkn2 FLAG DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FLAG_N: 1.3 um nfet falls into the pair-switch driver and the ACT gate
xout FLAG FLAG_N VDD VSS fendram_inv wn=1.3 wp=0.84
cmaster MASTER VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cmaster_n MASTER_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cflag FLAG VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cflag_n FLAG_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_control_flag

* or-and-invert, Y = !((A1 | A2) & B1)
.subckt fendram_control_oai21 A1 A2 B1 Y VDD VSS wn=0.65 wp=1
xmnb1 Y B1 STACK_N VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmna1 STACK_N A1 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmna2 STACK_N A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpb1 Y B1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpa1 STACK_P A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpa2 Y A2 STACK_P VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
cstack_n STACK_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_control_oai21

* write-data select, DATA while SELECT is low and READ while it is high
.subckt fendram_control_select DATA READ SELECT SELECT_N W VDD VSS
xmdn DATA SELECT_N W VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp DATA SELECT W VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmrn READ SELECT W VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp READ SELECT_N W VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends fendram_control_select

.subckt fendram_control CLK EN WE REF A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SLEEP SAE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AQ0 AQ1 AQ2 HT HB RDENT RDENB RDT RDB WPUL PRE_N POPENT POPENB WEN CLR W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ ACT ACTD RRDEN PW AWAKE T_WWLD B_WWLD T_WWLON B_WWLON RD VDD VSS

* clock gates: SLEEP is latched while CLK is low, so the clock stops and restarts at a low phase
xawake SLEEP AWAKE VDD VSS fendram_inv wn=0.65 wp=1
xclkn CLK CLK_N VDD VSS fendram_inv wn=0.42 wp=0.64
* CKN falls in 0.16 ns at ss, -40 C into nine registers and the CKP inverter
xgate SLEEP CLK CLK_N CKN VDD VSS fendram_control_gate wn=3 wp=1.5
* CKP: 1.5 um nfet and 3 um pfet into nine registers
xckp CKN CKP VDD VSS fendram_inv wn=1.5 wp=3
cclk_n CLK_N VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}
cckn CKN VSS {8f * sky130_fd_pr__model__cap_vpp_finger__cor}
cckp CKP VSS {8f * sky130_fd_pr__model__cap_vpp_finger__cor}

* data registers clock only in write cycles, which saves their clock power in reads and refreshes
xdataen AWAKE EN WE DATA_ENABLE_N VDD VSS fendram_nand3 wn=0.42 wp=0.42
* data clock phases into 16 minimum registers and 12 um of wire each
xdatagate DATA_ENABLE_N CLK CLK_N CKDN VDD VSS fendram_control_gate wn=1 wp=1
xckdp CKDN CKDP VDD VSS fendram_inv wn=0.65 wp=1.3
cdata_enable_n DATA_ENABLE_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cckdn CKDN VSS {12f * sky130_fd_pr__model__cap_vpp_finger__cor}
cckdp CKDP VSS {12f * sky130_fd_pr__model__cap_vpp_finger__cor}

* address registers
* AQ0 to AQ2: 1.3 um nfet and 2 um pfet into four decoder inv_4 and 10 fF of wire
xra0 A0 AQ0 AQ0_N CKN CKP VDD VSS fendram_control_register wn=1.3 wp=2 wc=1
xra1 A1 AQ1 AQ1_N CKN CKP VDD VSS fendram_control_register wn=1.3 wp=2 wc=1
xra2 A2 AQ2 AQ2_N CKN CKP VDD VSS fendram_control_register wn=1.3 wp=2 wc=1

* half selects, one register each, so HT and HB switch together from their own slaves
* HT and HB each carry the decoders, 32 bitline gates and the sense select, about 150 fF, which
* 4 um nfets and 6 um pfets switch in 0.2 ns at ss, -40 C.
xa3n A3 A3_N VDD VSS fendram_inv wn=0.42 wp=0.64
xrht A3_N HT HT_N CKN CKP VDD VSS fendram_control_register wn=4 wp=6 wc=1.5
xrhb A3 HB HB_N CKN CKP VDD VSS fendram_control_register wn=4 wp=6 wc=1.5
ca3_n A3_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}

* operation
* RD is decoded ahead of its register, so it has settled before the cycle flags.
xrefn REF REF_N VDD VSS fendram_inv wn=0.42 wp=0.64
xrdin WE REF_N RD_IN VDD VSS fendram_nand2 wn=0.42 wp=0.64
* RD: 2.6 um pfet into seven gates and the replica, so a read after a write is not held back
xrrd RD_IN RD RD_N CKN CKP VDD VSS fendram_control_register wn=1.3 wp=2.6 wc=1
* REFQ and its complement drive the 16 write-data selects and 10 fF of wire
xrref REF REFQ REFQ_N CKN CKP VDD VSS fendram_control_register wn=0.84 wp=1.3 wc=0.42
xwr RD REFQ_N WR VDD VSS fendram_nand2 wn=0.65 wp=1
cref_n REF_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
crd_in RD_IN VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
crd RD VSS {6f * sky130_fd_pr__model__cap_vpp_finger__cor}
crefq_n REFQ_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cwr WR VSS {6f * sky130_fd_pr__model__cap_vpp_finger__cor}

* cycle flags, one for each half
* A flag for each half opens only the addressed half's pair switches, so a late half select can
* no longer open the far half for a moment and end the precharge early.
xentn EN A3_N ENABLE_TOP_N VDD VSS fendram_nand2 wn=0.42 wp=0.64
xenbn EN A3 ENABLE_BOTTOM_N VDD VSS fendram_nand2 wn=0.42 wp=0.64
xflagt ENABLE_TOP_N DONE ACTT ACTT_N CKN CKP VDD VSS fendram_control_flag
xflagb ENABLE_BOTTOM_N DONE ACTB ACTB_N CKN CKP VDD VSS fendram_control_flag
* ACT into the replica's fallback and sense gates and 10 fF of wire
xactor ACTT_N ACTB_N ACT VDD VSS fendram_nand2 wn=0.65 wp=1.3
cenable_top_n ENABLE_TOP_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cenable_bottom_n ENABLE_BOTTOM_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdone DONE VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}

* data-half pair switches open for the whole cycle
* 8 um pfets open eight 4 um pair switches and 12 fF of wire in 0.21 ns at ss, -40 C.
xpot ACTT_N POPENT VDD VSS fendram_inv wn=2 wp=8
xpob ACTB_N POPENB VDD VSS fendram_inv wn=2 wp=8

* Precharge ends four stages after the data half's pair switches have opened, so it absorbs their
* gate kick on the data RBLs. Two stages left 10 mV of the kick on them at ss, -40 C. The replica
* takes ACTD, which ends its precharge in every cycle.
xopen POPENT POPENB OPEN_N VDD VSS fendram_nor2 wn=0.65 wp=1
xopenp OPEN_N OPEN VDD VSS fendram_inv wn=0.65 wp=1.3
* ACTD_N: 3 um nfet into three read-enable gates and the ACTD inverter
xactdn OPEN ACTD_N VDD VSS fendram_inv wn=3 wp=1.3
xactd ACTD_N ACTD VDD VSS fendram_inv wn=1 wp=2
copen_n OPEN_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
copen OPEN VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}
cactd_n ACTD_N VSS {4f * sky130_fd_pr__model__cap_vpp_finger__cor}
cactd ACTD VSS {4f * sky130_fd_pr__model__cap_vpp_finger__cor}
* The bitlines stay precharged through write cycles, where nothing reads them, so PRE_N and its
* 170 fF move only in reads and refreshes.
xpren OPEN RD PRE_GATE_N VDD VSS fendram_nand2 wn=2 wp=1
* PRE_N: 10 um pfet ends the precharge in 0.24 ns at ss, -40 C, 5 um nfet restarts it
xpre PRE_GATE_N PRE_N VDD VSS fendram_inv wn=5 wp=10
cpre_gate_n PRE_GATE_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}

* read windows, with the precharge's end, and cleared with the cycle flags themselves
* Clearing them with SAE alone let the late ACTD raise them again after SAE fell at the end of the cycle.
xsaen SAE SAE_N VDD VSS fendram_inv wn=0.65 wp=1
xgatet SAE_N ACTT RD READ_TOP_N VDD VSS fendram_nand3 wn=0.65 wp=0.65
xgateb SAE_N ACTB RD READ_BOTTOM_N VDD VSS fendram_nand3 wn=0.65 wp=0.65
* each drives 8 decode gates of its own half, the far half's dummy decode gate and 10 fF of wire
* 6 um pfets in series raise it in 0.27 ns at ss, -40 C.
xrdent READ_TOP_N ACTD_N RDENT VDD VSS fendram_nor2 wn=1 wp=6
xrdenb READ_BOTTOM_N ACTD_N RDENB VDD VSS fendram_nor2 wn=1 wp=6
csae_n SAE_N VSS {2f * sky130_fd_pr__model__cap_vpp_finger__cor}
cread_top_n READ_TOP_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cread_bottom_n READ_BOTTOM_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}

* the replica's read window, in every cycle, through the same nor as a half's
xgater ACTT ACTB SAE_N READ_REPLICA_N VDD VSS fendram_control_oai21 wn=0.65 wp=0.65
xrrden READ_REPLICA_N ACTD_N RRDEN VDD VSS fendram_nor2 wn=1 wp=6
cread_replica_n READ_REPLICA_N VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}

* sense output select: RD and the half, as the read enables
* RDT and RDB each drive 32 output-stage inputs and 15 fF of wire.
xrdtn RD HT RDT_N VDD VSS fendram_nand2 wn=0.65 wp=0.65
xrdt RDT_N RDT VDD VSS fendram_inv wn=2.6 wp=4
xrdbn RD HB RDB_N VDD VSS fendram_nand2 wn=0.65 wp=0.65
xrdb RDB_N RDB VDD VSS fendram_inv wn=2.6 wp=4
crdt_n RDT_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
crdb_n RDB_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}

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
* The flags are cleared by a pulse of two delay cells from the rise of P3. P3 itself stays high until the
* chain has run down behind ACT, which after a fallback cycle held the reset almost to the next edge.
xp3d1 P3_N VSS VSS VDD VDD P3_NX sky130_fd_sc_hd__clkdlybuf4s50_1
xp3d2 P3_NX VSS VSS VDD VDD P3_ND sky130_fd_sc_hd__clkdlybuf4s50_1
xdone P3 P3_ND VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__nand2_1
xdonep DONE_N DONE VDD VSS fendram_inv wn=0.65 wp=1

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
xselect REFQ SELECT_N VDD VSS fendram_inv wn=0.84 wp=1.3
crefq REFQ VSS {5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cselect_n SELECT_N VSS {5f * sky130_fd_pr__model__cap_vpp_finger__cor}
xrdat0 D0 DQ0 DQ_N0 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat1 D1 DQ1 DQ_N1 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat2 D2 DQ2 DQ_N2 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat3 D3 DQ3 DQ_N3 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat4 D4 DQ4 DQ_N4 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat5 D5 DQ5 DQ_N5 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat6 D6 DQ6 DQ_N6 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat7 D7 DQ7 DQ_N7 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat8 D8 DQ8 DQ_N8 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat9 D9 DQ9 DQ_N9 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat10 D10 DQ10 DQ_N10 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat11 D11 DQ11 DQ_N11 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat12 D12 DQ12 DQ_N12 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat13 D13 DQ13 DQ_N13 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat14 D14 DQ14 DQ_N14 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xrdat15 D15 DQ15 DQ_N15 CKDN CKDP VDD VSS fendram_control_register wn=0.42 wp=0.64 wc=0.42
xwm0 DQ0 Q0 REFQ SELECT_N W0 VDD VSS fendram_control_select
xwm1 DQ1 Q1 REFQ SELECT_N W1 VDD VSS fendram_control_select
xwm2 DQ2 Q2 REFQ SELECT_N W2 VDD VSS fendram_control_select
xwm3 DQ3 Q3 REFQ SELECT_N W3 VDD VSS fendram_control_select
xwm4 DQ4 Q4 REFQ SELECT_N W4 VDD VSS fendram_control_select
xwm5 DQ5 Q5 REFQ SELECT_N W5 VDD VSS fendram_control_select
xwm6 DQ6 Q6 REFQ SELECT_N W6 VDD VSS fendram_control_select
xwm7 DQ7 Q7 REFQ SELECT_N W7 VDD VSS fendram_control_select
xwm8 DQ8 Q8 REFQ SELECT_N W8 VDD VSS fendram_control_select
xwm9 DQ9 Q9 REFQ SELECT_N W9 VDD VSS fendram_control_select
xwm10 DQ10 Q10 REFQ SELECT_N W10 VDD VSS fendram_control_select
xwm11 DQ11 Q11 REFQ SELECT_N W11 VDD VSS fendram_control_select
xwm12 DQ12 Q12 REFQ SELECT_N W12 VDD VSS fendram_control_select
xwm13 DQ13 Q13 REFQ SELECT_N W13 VDD VSS fendram_control_select
xwm14 DQ14 Q14 REFQ SELECT_N W14 VDD VSS fendram_control_select
xwm15 DQ15 Q15 REFQ SELECT_N W15 VDD VSS fendram_control_select
cdq0 DQ0 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq1 DQ1 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq2 DQ2 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq3 DQ3 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq4 DQ4 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq5 DQ5 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq6 DQ6 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq7 DQ7 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq8 DQ8 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq9 DQ9 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq10 DQ10 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq11 DQ11 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq12 DQ12 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq13 DQ13 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq14 DQ14 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
cdq15 DQ15 VSS {1f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_control
