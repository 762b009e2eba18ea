* fendram fallback bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/fallback.sp
.param vdd=1.8
.ic v(xdut.act)=0

* replica cells without charge at power-up, and no SLEEP release to rewrite them
.ic v(xdut.xrep.xr0.sn)=0 v(xdut.xrep.xr1.sn)=0 v(xdut.xrep.xr2.sn)=0 v(xdut.xrep.xr3.sn)=0 v(xdut.xrep.xr4.sn)=0

* Keeps device bypass, because every latch input of the split bench, which runs without it, is
* far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.act xdut.xctl.done_n xdut.xrep.trip xdut.xrep.to8
tran 100p $&t_stop 0 2n uic
let act = v(xdut.act)
let done_n = v(xdut.xctl.done_n)
let trip = v(xdut.xrep.trip)
let to8 = v(xdut.xrep.to8)
wrdata fallback.txt vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 act done_n trip to8
.endc
.end
