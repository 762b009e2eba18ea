* fendram march bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/march.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Keeps device bypass, because every latch input of the split bench, which runs without it, is
* far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.t_wwld xdut.b_wwld xdut.t_wbl1 xdut.b_wbl1
tran 100p $&t_stop 0 2n
let t_wwld = v(xdut.t_wwld)
let b_wwld = v(xdut.b_wwld)
let t_wbl1 = v(xdut.t_wbl1)
let b_wbl1 = v(xdut.b_wbl1)
wrdata march.txt vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 t_wwld b_wwld t_wbl1 b_wbl1
.endc
.end
