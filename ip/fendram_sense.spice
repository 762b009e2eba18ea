* fendram sense amplifiers

* one column
.subckt fendram_sense_column RBLT RBLB Q SAE ISO ISO_N SPRE_N RDT RDB VDD VSS
* Isolation is a low-Vt transmission gate, passing while ISO is low, because a standard pfet
* stops passing below about 1.1 V at ss, -40 C. The 2/0.35 pfet settles a 0.9 V node within
* 12 mV 0.7 ns after its RBL stops, and the 0.84 um nfet holds a 0.75 V node within 4 mV.
xiso_top ST ISO RBLT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiso_top_n ST ISO_N RBLT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso_bottom SB ISO RBLB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiso_bottom_n SB ISO_N RBLB VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* latch nfets, 2/0.5 for a Vt sigma near 6 mV of the 8 mV offset budget
xnfet_top ST SB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.3 pd=4.58 ps=4.3
xnfet_bottom SB ST TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.3 pd=4.58 ps=4.3
* Cross pfets are low-Vt, because a standard pfet's threshold near 1 V at ss, -40 C leaves
* the latch no overdrive at 1.62 V. At 3/0.4 each gives 19 uA with its gate at 0.8 V there.
xpfet_top ST SB HEAD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfet_bottom SB ST HEAD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Header, off until sense enable, because without it the cross pfets source about 36 uA into
* each RBL through the isolation at ss, -40 C, twice a cell's read current. At 2/0.15 the
* latch resolves as fast as without it.
xheader HEAD ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 0.4 mA at ss, -40 C, brings the common mode down within 100 ps of SAE
xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
* precharge and equalise, minimum size, restores a node within 0.8 ns at ss
xprecharge_top ST SPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_bottom SB SPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xequalise ST SPRE_N SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Low-threshold inverters, the same on both nodes so the loads stay equal. A 1/0.15 nfet
* against a 0.42/0.15 pfet trips at 0.60 to 0.83 V, below the 0.80 to 1.04 V that the winning
* node dips to while the latch resolves.
xlow_top_p TLOW ST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_top_n TLOW ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_bottom_p BLOW SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_bottom_n BLOW SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output latch. The set stacks pull LATCH_N low when the data node falls (ST for RDT, SB for
* RDB) and the reset stacks pull LATCH low when the reference node falls, so Q holds while RDT
* and RDB are both low. The stack devices on TLOW and BLOW are low-Vt and on top, because those
* inputs arrive last and rise slowly through the inverters' 0.42 um pfets, and they are kept
* narrow to load those pfets less than the a22oi inputs did. The RDT and RDB devices below are
* wider, since their gates settle long before SAE. The reset stacks are half the set stacks'
* width because they only fight the long pfet on LATCH.
xset_top LATCH_N TLOW SET_TOP VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xset_top_select SET_TOP RDT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xset_bottom LATCH_N BLOW SET_BOTTOM VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xset_bottom_select SET_BOTTOM RDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xreset_top LATCH BLOW RESET_TOP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.075 pd=1.58 ps=1.3
xreset_top_select RESET_TOP RDT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
xreset_bottom LATCH TLOW RESET_BOTTOM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.075 pd=1.58 ps=1.3
xreset_bottom_select RESET_BOTTOM RDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58

* cross-coupled pair
* The pfets are ratioed against the stacks at sf, 1.62 V, -40 C, where both stacks still flip
* the pair with the pfets 1.5 times as wide and the set stacks fail at twice. The LATCH_N pfet
* is the wider one because it raises the Q driver's gate in a reset.
xlatch_p LATCH LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_n LATCH LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_bar_p LATCH_N LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xlatch_bar_n LATCH_N LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q driver, for 10 fF of route, 15 fF at the host, its gate and the write-back select
* The nfet is low-Vt because Q falls at the end of the longer path, after LATCH falls and
* LATCH_N rises.
xdrive_p Q LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_n Q LATCH_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* local wiring
ctlow TLOW VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
cblow BLOW VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
clatch LATCH VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
clatch_n LATCH_N VSS {0.5f * sky130_fd_pr__model__cap_vpp_finger__cor}
.ends fendram_sense_column

* two columns
.subckt fendram_sense_pair RBLT0 RBLT1 RBLB0 RBLB1 Q0 Q1 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS
xcolumn0 RBLT0 RBLB0 Q0 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_column
xcolumn1 RBLT1 RBLB1 Q1 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_column
.ends fendram_sense_pair

* 16 columns
.subckt fendram_sense RBLT0 RBLT1 RBLT2 RBLT3 RBLT4 RBLT5 RBLT6 RBLT7 RBLT8 RBLT9 RBLT10 RBLT11 RBLT12 RBLT13 RBLT14 RBLT15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SAE ISO ISO_N SPRE_N RDT RDB VDD VSS
xpair0 RBLT0 RBLT1 RBLB0 RBLB1 Q0 Q1 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair1 RBLT2 RBLT3 RBLB2 RBLB3 Q2 Q3 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair2 RBLT4 RBLT5 RBLB4 RBLB5 Q4 Q5 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair3 RBLT6 RBLT7 RBLB6 RBLB7 Q6 Q7 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair4 RBLT8 RBLT9 RBLB8 RBLB9 Q8 Q9 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair5 RBLT10 RBLT11 RBLB10 RBLB11 Q10 Q11 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair6 RBLT12 RBLT13 RBLB12 RBLB13 Q12 Q13 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
xpair7 RBLT14 RBLT15 RBLB14 RBLB15 Q14 Q15 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair
.ends fendram_sense
