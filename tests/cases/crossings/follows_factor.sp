* crossing deck case with one load that already follows the kit's factor
.param sky130_fd_pr__model__cap_vpp_finger__cor=1.2
.param wire_scale = {sky130_fd_pr__model__cap_vpp_finger__cor}
vin in 0 1
cwire in 0 {6f * wire_scale}
croute in 0 10f
.control
tran 1p 1n
.endc
.end
