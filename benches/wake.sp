* fendram wake bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/wake.sp
.param vdd=1.8
.ic v(xdut.act)=0

* empty replica after a long sleep
.ic v(xdut.xrep.xr0.sn)=0 v(xdut.xrep.xr1.sn)=0 v(xdut.xrep.xr2.sn)=0 v(xdut.xrep.xr3.sn)=0 v(xdut.xrep.xr4.sn)=0

* Device bypass stays on, because the split bench, which runs without it, finds every latch
* input far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* save the measured nodes
save vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.xrep.wwlr

* run the late release
tran 100p $&t_stop 0 2n uic
let wwlr = v(xdut.xrep.wwlr)
wrdata wake_late.txt vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wwlr

* rerun with the early release
alterparam t_release = $&t_release_early
reset
tran 100p $&t_stop 0 2n uic
let wwlr = v(xdut.xrep.wwlr)
wrdata wake_early.txt vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wwlr
.endc
.end
