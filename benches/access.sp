* fendram access bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/access.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Keeps device bypass, because every latch input of the split bench, which runs without it, is
* far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 100p $&t_stop 0 2n
wrdata access.txt vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
