* fendram read bitline capacitance

.include ../ip/fendram_array.spice
.include ../ip/fendram_bitline.spice
.include ../ip/fendram_sense.spice

.param vdd=1.8

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* array between reads: RWL high, WWL and RWLB low, WBL parked at VDD
xarray RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VDD WBL2 WBL3 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS fendram_array

* columns 2 and 3 carry their periphery in its state before sense enable
xbitline RBL2 RBL3 WBL2 WBL3 VSS VSS VDD VDD VSS VSS VSS VDD VDD VSS fendram_bitline_pair
xsense RBL2 RBL3 VDD VDD Q0 Q1 VSS VDD VSS VSS VSS VSS VDD VSS fendram_sense_pair
* route from the array edge to the sense amplifier, as in fendram_wires
croute RBL2 VSS 1.4f

* every other bitline held at VDD, so coupling to it counts in full
vrbl0 RBL0 0 {vdd}
vrbl1 RBL1 0 {vdd}
vrbl3 RBL3 0 {vdd}
vrbl5 RBL5 0 {vdd}
vrbl6 RBL6 0 {vdd}
vrbl7 RBL7 0 {vdd}
vrbl8 RBL8 0 {vdd}
vrbl9 RBL9 0 {vdd}
vrbl10 RBL10 0 {vdd}
vrbl11 RBL11 0 {vdd}
vrbl12 RBL12 0 {vdd}
vrbl13 RBL13 0 {vdd}
vrbl14 RBL14 0 {vdd}
vrbl15 RBL15 0 {vdd}

* measured lines: column 2 with its periphery, column 4 as the array alone
vmeasure RBL2 0 dc {vdd} ac 1
varray RBL4 0 dc {vdd} ac 0

.control
set num_threads=1
echo "column 2 with periphery"
ac lin 1 1meg 1meg
let rbl_cap_ff = abs(imag(i(vmeasure))) / (2 * pi * 1e6) * 1e15
print rbl_cap_ff
echo "column 4, array alone"
alter @vmeasure[acmag] = 0
alter @varray[acmag] = 1
ac lin 1 1meg 1meg
let rbl_array_ff = abs(imag(i(varray))) / (2 * pi * 1e6) * 1e15
print rbl_array_ff
.endc

.end
