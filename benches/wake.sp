* fendram wake bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/wake.sp
.param vdd=1.8
.ic v(xdut.act)=0

* replica cells that lost their charge in a long sleep
.ic v(xdut.xrep.xr0.sn)=0 v(xdut.xrep.xr1.sn)=0 v(xdut.xrep.xr2.sn)=0 v(xdut.xrep.xr3.sn)=0 v(xdut.xrep.xr4.sn)=0

* Keeps device bypass, because every latch input of the split bench, which runs without it, is
* far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.xrep.wwlr

* release just inside 6 ns of an edge, so the read waits a period more
tran 100p $&t_stop 0 2n uic
let wwlr = v(xdut.xrep.wwlr)
wrdata wake_late.txt vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wwlr

* release 6 ns before the read's edge, from the same long sleep
alterparam t_release = $&t_release_early
reset
tran 100p $&t_stop 0 2n uic
let wwlr = v(xdut.xrep.wwlr)
wrdata wake_early.txt vdd clk sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wwlr
.endc
.end
