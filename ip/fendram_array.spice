* fendram array

* gain cell
.subckt fendram_cell WBL RBL WWL RWL RWLB VSS
* Write device of 1 um length, which holds its zero-gate leakage near 1 pA at ff, 85 C.
xm1 WBL WWL SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* read device, 0.84/0.3 for 20 uA at ss, -40 C with the boost and a Vt sigma near 10 mV
xm2 RBL SN RWL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
* storage, 11 fF, which keeps each word-line coupling step under 0.07 V
xcs SN VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* Read boost of 2.6 fF to RWLB, which lifts SN by about 0.17 VDD while the row is read.
xcb SN RWLB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends fendram_cell

* two columns
.subckt fendram_array_pair RBL0 RBL1 WBL0 WBL1
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS
xc00 WBL0 RBL0 WWL0 RWL0 RWLB0 VSS fendram_cell
xc01 WBL1 RBL1 WWL0 RWL0 RWLB0 VSS fendram_cell
xc10 WBL0 RBL0 WWL1 RWL1 RWLB1 VSS fendram_cell
xc11 WBL1 RBL1 WWL1 RWL1 RWLB1 VSS fendram_cell
xc20 WBL0 RBL0 WWL2 RWL2 RWLB2 VSS fendram_cell
xc21 WBL1 RBL1 WWL2 RWL2 RWLB2 VSS fendram_cell
xc30 WBL0 RBL0 WWL3 RWL3 RWLB3 VSS fendram_cell
xc31 WBL1 RBL1 WWL3 RWL3 RWLB3 VSS fendram_cell
xc40 WBL0 RBL0 WWL4 RWL4 RWLB4 VSS fendram_cell
xc41 WBL1 RBL1 WWL4 RWL4 RWLB4 VSS fendram_cell
xc50 WBL0 RBL0 WWL5 RWL5 RWLB5 VSS fendram_cell
xc51 WBL1 RBL1 WWL5 RWL5 RWLB5 VSS fendram_cell
xc60 WBL0 RBL0 WWL6 RWL6 RWLB6 VSS fendram_cell
xc61 WBL1 RBL1 WWL6 RWL6 RWLB6 VSS fendram_cell
xc70 WBL0 RBL0 WWL7 RWL7 RWLB7 VSS fendram_cell
xc71 WBL1 RBL1 WWL7 RWL7 RWLB7 VSS fendram_cell
* dummy row, 1 in even column
xcd0 WBL0 RBL0 WWLD RWLD RWLBD VSS fendram_cell
xcd1 WBL1 RBL1 WWLD RWLD RWLBD VSS fendram_cell
.ends fendram_array_pair

* 16 columns
.subckt fendram_array RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS
xp0 RBL0 RBL1 WBL0 WBL1
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp1 RBL2 RBL3 WBL2 WBL3
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp2 RBL4 RBL5 WBL4 WBL5
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp3 RBL6 RBL7 WBL6 WBL7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp4 RBL8 RBL9 WBL8 WBL9
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp5 RBL10 RBL11 WBL10 WBL11
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp6 RBL12 RBL13 WBL12 WBL13
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
xp7 RBL14 RBL15 WBL14 WBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD VSS fendram_array_pair
.ends fendram_array
