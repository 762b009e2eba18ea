* fendram access bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/access.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Device bypass stays on, because every latch input of the split bench, which runs without it,
* is far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Q and read plot nodes
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.sae xdut.t_rbl0 xdut.b_rbl0 xdut.t_rwl0 xdut.t_rwl1 xdut.t_rwl2 xdut.t_rwl3 xdut.t_rwl4 xdut.t_rwl5 xdut.t_rwl6 xdut.t_rwl7 xdut.b_rwl0 xdut.b_rwl1 xdut.b_rwl2 xdut.b_rwl3 xdut.b_rwl4 xdut.b_rwl5 xdut.b_rwl6 xdut.b_rwl7
tran 100p $&t_stop 0 2n uic
wrdata access.txt vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.sae xdut.t_rbl0 xdut.b_rbl0 xdut.t_rwl0 xdut.t_rwl1 xdut.t_rwl2 xdut.t_rwl3 xdut.t_rwl4 xdut.t_rwl5 xdut.t_rwl6 xdut.t_rwl7 xdut.b_rwl0 xdut.b_rwl1 xdut.b_rwl2 xdut.b_rwl3 xdut.b_rwl4 xdut.b_rwl5 xdut.b_rwl6 xdut.b_rwl7
.endc
.end
