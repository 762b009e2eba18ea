* fendram decoder functional check

* supply
vvdd VDD 0 1.8
vvss VSS 0 0

* inputs through kit buffers
* The first cycle reads and writes row 5 of this half. The second cycle plays the far half
* (HSEL low) and must select the dummy row. Each address moves at the cycle start and RDEN
* follows 0.15 ns later, as the input registers deliver them.
va0 A0_SOURCE VSS pwl(0n 0 1n 0 1.05n 1.8)
xbuffera0 A0_SOURCE VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_2
va1 A1_SOURCE VSS pwl(0n 1.8 1n 1.8 1.05n 0 6n 0 6.05n 1.8)
xbuffera1 A1_SOURCE VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_2
va2 A2_SOURCE VSS pwl(0n 0 1n 0 1.05n 1.8 6n 1.8 6.05n 0)
xbuffera2 A2_SOURCE VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
vhsel HSEL_SOURCE VSS pwl(0n 1.8 6n 1.8 6.05n 0)
xbufferhsel HSEL_SOURCE VSS VSS VDD VDD HSEL sky130_fd_sc_hd__buf_2
vhsel_n HSEL_N_SOURCE VSS pwl(0n 0 6n 0 6.05n 1.8)
xbufferhsel_n HSEL_N_SOURCE VSS VSS VDD VDD HSEL_N sky130_fd_sc_hd__buf_2
vrden RDEN_SOURCE VSS pwl(0n 0 1.15n 0 1.2n 1.8 3n 1.8 3.05n 0 6.15n 0 6.2n 1.8 8n 1.8 8.05n 0)
xbufferrden RDEN_SOURCE VSS VSS VDD VDD RDEN sky130_fd_sc_hd__buf_2
* split the read enable by half, as the control block does
xrdenhalf RDEN HSEL VSS VSS VDD VDD RDEN_HALF sky130_fd_sc_hd__and2_4
xrdendummy RDEN HSEL_N VSS VSS VDD VDD RDEN_DUMMY sky130_fd_sc_hd__and2_4
vwpul WPUL_SOURCE VSS pwl(0n 0 3.5n 0 3.55n 1.8 5n 1.8 5.05n 0 8.5n 0 8.55n 1.8 10n 1.8 10.05n 0)
xbufferwpul WPUL_SOURCE VSS VSS VDD VDD WPUL sky130_fd_sc_hd__buf_2

* decoder
xhalf A0 A1 A2 HSEL HSEL_N RDEN_HALF RDEN_DUMMY WPUL
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD WWLON VDD VSS fendram_decoder

* word-line loads, 16 cells and 20 fF of wire each
crwl0 RWL0 VSS 45f
crwl1 RWL1 VSS 45f
crwl2 RWL2 VSS 45f
crwl3 RWL3 VSS 45f
crwl4 RWL4 VSS 45f
crwl5 RWL5 VSS 45f
crwl6 RWL6 VSS 45f
crwl7 RWL7 VSS 45f
crwld RWLD VSS 45f
crwlb0 RWLB0 VSS 55f
crwlb1 RWLB1 VSS 55f
crwlb2 RWLB2 VSS 55f
crwlb3 RWLB3 VSS 55f
crwlb4 RWLB4 VSS 55f
crwlb5 RWLB5 VSS 55f
crwlb6 RWLB6 VSS 55f
crwlb7 RWLB7 VSS 55f
crwlbd RWLBD VSS 55f
cwwl0 WWL0 VSS 75f
cwwl1 WWL1 VSS 75f
cwwl2 WWL2 VSS 75f
cwwl3 WWL3 VSS 75f
cwwl4 WWL4 VSS 75f
cwwl5 WWL5 VSS 75f
cwwl6 WWL6 VSS 75f
cwwl7 WWL7 VSS 75f
cwwld WWLD VSS 75f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD WWLON
tran 10p 11n
wrdata decoder.txt RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWLD RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLBD WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWLD WWLON
.endc
.end
