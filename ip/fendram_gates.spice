* fendram periphery gates

* wn and wp are the widths in um of one stack position, and every diffusion is 0.29 um long as
* in the kit's cells.

* inverter
.subckt fendram_inv A Y VDD VSS wn=0.65 wp=1
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fendram_inv

* nand2, A next to Y
.subckt fendram_nand2 A B Y VDD VSS wn=0.65 wp=1
xmna Y A STACK VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb STACK B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fendram_nand2

* nand3, A next to Y
.subckt fendram_nand3 A B C Y VDD VSS wn=0.65 wp=1
xmna Y A STACK_AB VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb STACK_AB B STACK_BC VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnc STACK_BC C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fendram_nand3

* nor2, B next to Y
.subckt fendram_nor2 A B Y VDD VSS wn=0.65 wp=2
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa STACK A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B STACK VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fendram_nor2

* delay stage
* Use it only where a delay needs a floor, because a long-channel delay does not track the
* edges that an ordering between blocks must follow.
.subckt fendram_delay A Y VDD VSS l=1
xmn1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={l} ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2 Y MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 Y MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={l} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fendram_delay
