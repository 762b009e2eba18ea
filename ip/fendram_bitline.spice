* fendram bitline periphery

* gates
* Each gate copies a kit cell with one device per stack position at the summed finger width,
* which keeps its drive and input load with fewer devices to evaluate.

* nor2_1, B next to Y
.subckt fendram_bitline_nor2_1 A B Y VDD VSS
* pull-down
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pull-up
xmpa STACK_AB A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb Y B STACK_AB VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fendram_bitline_nor2_1

* nand2_1, A next to Y
.subckt fendram_bitline_nand2_1 A B Y VDD VSS
* pull-down
xmna Y A STACK_AB VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb STACK_AB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pull-up
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fendram_bitline_nand2_1

* o21ai_2
.subckt fendram_bitline_o21ai_2 A1 A2 B1 Y VDD VSS
* pull-down, B1 next to Y
xmnb1 Y B1 STACK_N VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmna1 STACK_N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmna2 STACK_N A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* pull-up, A2 next to Y
xmpb1 Y B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa1 STACK_P A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa2 Y A2 STACK_P VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fendram_bitline_o21ai_2

* two columns
.subckt fendram_bitline_pair RBL0 RBL1 WBL0 WBL1 W0 W1 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS

* RBL precharge, 0.53 ns at ss
xmp0 RBL0 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 RBL1 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pair switch as a low-Vt pfet at its shortest length, because a standard pfet (Vt near 0.9 V
* at ss, -40 C) turns off once the pair falls below 1 V. A wider one loads the reference RBLs
* more than it narrows the gap within the pair.
xms RBL0 POPEN RBL1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* even column, dummy 1
* bit gate
xbit0 DSEL_N W0 BIT_N0 VDD VSS fendram_bitline_nor2_1
* WBL driver, 0.4 ns at ss
xdrv0 CLR BIT_N0 WEN WBL0 VDD VSS fendram_bitline_o21ai_2

* odd column, dummy 0
xbit1 DSEL W1 BIT_N1 VDD VSS fendram_bitline_nand2_1
xdrv1 CLR BIT_N1 WEN WBL1 VDD VSS fendram_bitline_o21ai_2
.ends fendram_bitline_pair

* 16 columns
.subckt fendram_bitline RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS
xp0 RBL0 RBL1 WBL0 WBL1 W0 W1 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp1 RBL2 RBL3 WBL2 WBL3 W2 W3 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp2 RBL4 RBL5 WBL4 WBL5 W4 W5 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp3 RBL6 RBL7 WBL6 WBL7 W6 W7 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp4 RBL8 RBL9 WBL8 WBL9 W8 W9 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp5 RBL10 RBL11 WBL10 WBL11 W10 W11 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp6 RBL12 RBL13 WBL12 WBL13 W12 W13 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
xp7 RBL14 RBL15 WBL14 WBL15 W14 W15 PRE_N POPEN WEN CLR DSEL DSEL_N VDD VSS fendram_bitline_pair
.ends fendram_bitline
