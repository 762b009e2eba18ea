* fendram march bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/march.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Device bypass stays on, because the split bench, which runs without it, finds every latch
* input far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* save the measured nodes
save vdd clk xdut.sae xdut.clr xdut.t_rwl0 xdut.t_rwl1 xdut.t_rwl2 xdut.t_rwl3 xdut.t_rwl4 xdut.t_rwl5 xdut.t_rwl6 xdut.t_rwl7 xdut.b_rwl0 xdut.b_rwl1 xdut.b_rwl2 xdut.b_rwl3 xdut.b_rwl4 xdut.b_rwl5 xdut.b_rwl6 xdut.b_rwl7 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.t_wwld xdut.b_wwld xdut.t_wbl1 xdut.b_wbl1 xdut.t_wwl0 xdut.t_wwl1 xdut.t_wwl2 xdut.t_wwl3 xdut.t_wwl4 xdut.t_wwl5 xdut.t_wwl6 xdut.t_wwl7 xdut.b_wwl0 xdut.b_wwl1 xdut.b_wwl2 xdut.b_wwl3 xdut.b_wwl4 xdut.b_wwl5 xdut.b_wwl6 xdut.b_wwl7
* run from the supply ramp
tran 100p $&t_stop 0 2n uic
* name the vectors for measure.py
let sae = v(xdut.sae)
let clr = v(xdut.clr)
let t_rwl0 = v(xdut.t_rwl0)
let t_rwl1 = v(xdut.t_rwl1)
let t_rwl2 = v(xdut.t_rwl2)
let t_rwl3 = v(xdut.t_rwl3)
let t_rwl4 = v(xdut.t_rwl4)
let t_rwl5 = v(xdut.t_rwl5)
let t_rwl6 = v(xdut.t_rwl6)
let t_rwl7 = v(xdut.t_rwl7)
let b_rwl0 = v(xdut.b_rwl0)
let b_rwl1 = v(xdut.b_rwl1)
let b_rwl2 = v(xdut.b_rwl2)
let b_rwl3 = v(xdut.b_rwl3)
let b_rwl4 = v(xdut.b_rwl4)
let b_rwl5 = v(xdut.b_rwl5)
let b_rwl6 = v(xdut.b_rwl6)
let b_rwl7 = v(xdut.b_rwl7)
let t_wwld = v(xdut.t_wwld)
let b_wwld = v(xdut.b_wwld)
let t_wbl1 = v(xdut.t_wbl1)
let b_wbl1 = v(xdut.b_wbl1)
let t_wwl0 = v(xdut.t_wwl0)
let t_wwl1 = v(xdut.t_wwl1)
let t_wwl2 = v(xdut.t_wwl2)
let t_wwl3 = v(xdut.t_wwl3)
let t_wwl4 = v(xdut.t_wwl4)
let t_wwl5 = v(xdut.t_wwl5)
let t_wwl6 = v(xdut.t_wwl6)
let t_wwl7 = v(xdut.t_wwl7)
let b_wwl0 = v(xdut.b_wwl0)
let b_wwl1 = v(xdut.b_wwl1)
let b_wwl2 = v(xdut.b_wwl2)
let b_wwl3 = v(xdut.b_wwl3)
let b_wwl4 = v(xdut.b_wwl4)
let b_wwl5 = v(xdut.b_wwl5)
let b_wwl6 = v(xdut.b_wwl6)
let b_wwl7 = v(xdut.b_wwl7)
* write the vectors
wrdata march.txt vdd clk sae clr t_rwl0 t_rwl1 t_rwl2 t_rwl3 t_rwl4 t_rwl5 t_rwl6 t_rwl7 b_rwl0 b_rwl1 b_rwl2 b_rwl3 b_rwl4 b_rwl5 b_rwl6 b_rwl7 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 t_wwld b_wwld t_wbl1 b_wbl1 t_wwl0 t_wwl1 t_wwl2 t_wwl3 t_wwl4 t_wwl5 t_wwl6 t_wwl7 b_wwl0 b_wwl1 b_wwl2 b_wwl3 b_wwl4 b_wwl5 b_wwl6 b_wwl7
.endc
.end
