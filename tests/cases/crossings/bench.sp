* crossing deck case bench
.include block.spice
.param sky130_fd_pr__model__cap_vpp_finger__cor=1.2

vin in 0 pwl(0 0 10p 0 20p 1)
xline in out 0 driven_line
croute out 0 10f

.control
set num_threads=1
tran 1p 2n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "delay = $&delay"
.endc
.end
