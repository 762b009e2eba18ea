* fendram row decoder

* gates
* Each gate is a kit cell with one device per series or parallel position at the summed
* finger width, to keep its drive and input load with fewer devices to evaluate.

* inverter, as inv_1
.subckt fendram_decoder_inv_1 A Y VDD VSS
* as inv_1: 0.65 um and 1 um
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fendram_decoder_inv_1

* inverter, as inv_4
.subckt fendram_decoder_inv_4 A Y VDD VSS
* as inv_4: 4 x 0.65 um and 4 x 1 um
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fendram_decoder_inv_4

* two-input nand, as nand2_1, A next to Y
.subckt fendram_decoder_nand2_1 A B Y VDD VSS
* as nand2_1: 0.65 um in series
xmna Y A STACK_AB VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb STACK_AB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* as nand2_1: 1 um each
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fendram_decoder_nand2_1

* four-input nand, as nand4_2, A next to Y
.subckt fendram_decoder_nand4_2 A B C D Y VDD VSS
* as nand4_2: 2 x 0.65 um in series
xmna Y A STACK_AB VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnb STACK_AB B STACK_BC VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnc STACK_BC C STACK_CD VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnd STACK_CD D VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* as nand4_2: 2 x 1 um each
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd Y D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fendram_decoder_nand4_2

* four-input nand, as nand4_4, A next to Y
.subckt fendram_decoder_nand4_4 A B C D Y VDD VSS
* as nand4_4: 4 x 0.65 um in series
xmna Y A STACK_AB VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmnb STACK_AB B STACK_BC VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmnc STACK_BC C STACK_CD VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmnd STACK_CD D VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* as nand4_4: 4 x 1 um each
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd Y D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fendram_decoder_nand4_4

* read word-line driver
* RWLB is taken ahead of the RWL stage, so it crosses mid-rail before RWL does at every corner.
.subckt fendram_decoder_read SELECT_N RWLB RWL VDD VSS
* RWLB rise 0.21 ns at ss into 16 boost capacitors, 20 fF of wire and the RWL stage
xmp1 RWLB SELECT_N VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* RWLB fall 0.13 ns at ss
xmn1 RWLB SELECT_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RWL pull-down 31 ohm at ss, 1.62 V, -40 C, 37 ohm at ff, 85 C
xmn2 RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* RWL rise 0.15 ns at ss
xmp2 RWL RWLB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends fendram_decoder_read

* write word-line driver
.subckt fendram_decoder_write SELECT_N WWL VDD VSS
* WWL rise 0.12 ns at ss into 16 write-device gates and 20 fF of wire
xmp WWL SELECT_N VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* WWL fall 0.06 ns at ss
xmn WWL SELECT_N VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends fendram_decoder_write

* 8 data rows and the dummy row of one half
.subckt fendram_decoder A0 A1 A2 HSEL HSEL_N RDEN RDEND WPUL
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD WWLON VDD VSS

* address buffers, each output into 8 decode gates
xaddrn0 A0 A0_N VDD VSS fendram_decoder_inv_4
xaddrn1 A1 A1_N VDD VSS fendram_decoder_inv_4
xaddrn2 A2 A2_N VDD VSS fendram_decoder_inv_4
xaddrt0 A0_N A0_T VDD VSS fendram_decoder_inv_4
xaddrt1 A1_N A1_T VDD VSS fendram_decoder_inv_4
xaddrt2 A2_N A2_T VDD VSS fendram_decoder_inv_4

* write enables, data rows into 8 decode gates, dummy row into one
* The read enables come already split by half from the control block, two gate stages shorter.
xwriten WPUL HSEL WRITE_N VDD VSS fendram_decoder_nand2_1
xwrite WRITE_N WRITE VDD VSS fendram_decoder_inv_4
xdwriten WPUL HSEL_N DUMMY_WRITE_N VDD VSS fendram_decoder_nand2_1
xdwrite DUMMY_WRITE_N DUMMY_WRITE VDD VSS fendram_decoder_inv_1

* read decode, into the 16 um RWLB stage
* The enable takes input A, next to the output, so the address has settled the stack when it arrives.
xrsel0 RDEN A2_N A1_N A0_N READ_SELECT_N0 VDD VSS fendram_decoder_nand4_2
xrsel1 RDEN A2_N A1_N A0_T READ_SELECT_N1 VDD VSS fendram_decoder_nand4_2
xrsel2 RDEN A2_N A1_T A0_N READ_SELECT_N2 VDD VSS fendram_decoder_nand4_2
xrsel3 RDEN A2_N A1_T A0_T READ_SELECT_N3 VDD VSS fendram_decoder_nand4_2
xrsel4 RDEN A2_T A1_N A0_N READ_SELECT_N4 VDD VSS fendram_decoder_nand4_2
xrsel5 RDEN A2_T A1_N A0_T READ_SELECT_N5 VDD VSS fendram_decoder_nand4_2
xrsel6 RDEN A2_T A1_T A0_N READ_SELECT_N6 VDD VSS fendram_decoder_nand4_2
xrsel7 RDEN A2_T A1_T A0_T READ_SELECT_N7 VDD VSS fendram_decoder_nand4_2
* Tie the dummy row's address inputs high to keep its decode delay equal to a data row's.
xrseld RDEND VDD VDD VDD READ_SELECT_ND VDD VSS fendram_decoder_nand4_2

* write decode, 4x for the WWL edge
xwsel0 WRITE A2_N A1_N A0_N WRITE_SELECT_N0 VDD VSS fendram_decoder_nand4_4
xwsel1 WRITE A2_N A1_N A0_T WRITE_SELECT_N1 VDD VSS fendram_decoder_nand4_4
xwsel2 WRITE A2_N A1_T A0_N WRITE_SELECT_N2 VDD VSS fendram_decoder_nand4_4
xwsel3 WRITE A2_N A1_T A0_T WRITE_SELECT_N3 VDD VSS fendram_decoder_nand4_4
xwsel4 WRITE A2_T A1_N A0_N WRITE_SELECT_N4 VDD VSS fendram_decoder_nand4_4
xwsel5 WRITE A2_T A1_N A0_T WRITE_SELECT_N5 VDD VSS fendram_decoder_nand4_4
xwsel6 WRITE A2_T A1_T A0_N WRITE_SELECT_N6 VDD VSS fendram_decoder_nand4_4
xwsel7 WRITE A2_T A1_T A0_T WRITE_SELECT_N7 VDD VSS fendram_decoder_nand4_4
xwseld DUMMY_WRITE VDD VDD VDD WRITE_SELECT_ND VDD VSS fendram_decoder_nand4_4

* read word-line drivers
xrdrv0 READ_SELECT_N0 RWLB0 RWL0 VDD VSS fendram_decoder_read
xrdrv1 READ_SELECT_N1 RWLB1 RWL1 VDD VSS fendram_decoder_read
xrdrv2 READ_SELECT_N2 RWLB2 RWL2 VDD VSS fendram_decoder_read
xrdrv3 READ_SELECT_N3 RWLB3 RWL3 VDD VSS fendram_decoder_read
xrdrv4 READ_SELECT_N4 RWLB4 RWL4 VDD VSS fendram_decoder_read
xrdrv5 READ_SELECT_N5 RWLB5 RWL5 VDD VSS fendram_decoder_read
xrdrv6 READ_SELECT_N6 RWLB6 RWL6 VDD VSS fendram_decoder_read
xrdrv7 READ_SELECT_N7 RWLB7 RWL7 VDD VSS fendram_decoder_read
xrdrvd READ_SELECT_ND RWLBD RWLD VDD VSS fendram_decoder_read

* write word-line drivers
xwdrv0 WRITE_SELECT_N0 WWL0 VDD VSS fendram_decoder_write
xwdrv1 WRITE_SELECT_N1 WWL1 VDD VSS fendram_decoder_write
xwdrv2 WRITE_SELECT_N2 WWL2 VDD VSS fendram_decoder_write
xwdrv3 WRITE_SELECT_N3 WWL3 VDD VSS fendram_decoder_write
xwdrv4 WRITE_SELECT_N4 WWL4 VDD VSS fendram_decoder_write
xwdrv5 WRITE_SELECT_N5 WWL5 VDD VSS fendram_decoder_write
xwdrv6 WRITE_SELECT_N6 WWL6 VDD VSS fendram_decoder_write
xwdrv7 WRITE_SELECT_N7 WWL7 VDD VSS fendram_decoder_write
xwdrvd WRITE_SELECT_ND WWLD VDD VSS fendram_decoder_write

* any write word line up
* A ratioed nor on the word lines themselves, so the control releases the WBLs only once the
* last WWL of the half is off. Its long pull-up delays WWLON's fall, which is the margin kept
* before the release. It draws current only while a WWL is high.
xmon0 WWL_OFF WWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon1 WWL_OFF WWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 WWL_OFF WWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon3 WWL_OFF WWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon4 WWL_OFF WWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon5 WWL_OFF WWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon6 WWL_OFF WWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon7 WWL_OFF WWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmond WWL_OFF WWLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmonp WWL_OFF VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwwlon WWL_OFF WWLON VDD VSS fendram_decoder_inv_1
.ends fendram_decoder
