* fendram split bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/split.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Dummy 1s start at 0.7 VDD, so a read passes only if every pulse writes its 1 from 0 V.
.ic v(xdut.xarrt.xp0_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp1_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp2_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp3_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp4_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp5_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp6_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp7_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp0_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp1_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp2_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp3_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp4_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp5_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp6_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp7_xcd0_sn)={0.7*vdd}

* Run without device bypass, because with it a read device at sf, -40 C once stopped
* discharging its RBL halfway (a split of -46 mV where the circuit gives 457 mV).
.control
set num_threads=1
option bypass=0
set wr_singlescale
set wr_vecnames
* sense nodes, Q and bitlines
save xdut.xsa.xpair0.xcolumn0.st xdut.xsa.xpair0.xcolumn0.sb xdut.xsa.xpair0.xcolumn1.st xdut.xsa.xpair0.xcolumn1.sb xdut.xsa.xpair1.xcolumn0.st xdut.xsa.xpair1.xcolumn0.sb xdut.xsa.xpair1.xcolumn1.st xdut.xsa.xpair1.xcolumn1.sb xdut.xsa.xpair2.xcolumn0.st xdut.xsa.xpair2.xcolumn0.sb xdut.xsa.xpair2.xcolumn1.st xdut.xsa.xpair2.xcolumn1.sb xdut.xsa.xpair3.xcolumn0.st xdut.xsa.xpair3.xcolumn0.sb xdut.xsa.xpair3.xcolumn1.st xdut.xsa.xpair3.xcolumn1.sb xdut.xsa.xpair4.xcolumn0.st xdut.xsa.xpair4.xcolumn0.sb xdut.xsa.xpair4.xcolumn1.st xdut.xsa.xpair4.xcolumn1.sb xdut.xsa.xpair5.xcolumn0.st xdut.xsa.xpair5.xcolumn0.sb xdut.xsa.xpair5.xcolumn1.st xdut.xsa.xpair5.xcolumn1.sb xdut.xsa.xpair6.xcolumn0.st xdut.xsa.xpair6.xcolumn0.sb xdut.xsa.xpair6.xcolumn1.st xdut.xsa.xpair6.xcolumn1.sb xdut.xsa.xpair7.xcolumn0.st xdut.xsa.xpair7.xcolumn0.sb xdut.xsa.xpair7.xcolumn1.st xdut.xsa.xpair7.xcolumn1.sb vdd clk xdut.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.t_rbl0 xdut.t_rbl1 xdut.t_rbl2 xdut.t_rbl3 xdut.t_rbl4 xdut.t_rbl5 xdut.t_rbl6 xdut.t_rbl7 xdut.t_rbl8 xdut.t_rbl9 xdut.t_rbl10 xdut.t_rbl11 xdut.t_rbl12 xdut.t_rbl13 xdut.t_rbl14 xdut.t_rbl15 xdut.b_rbl0 xdut.b_rbl1 xdut.b_rbl2 xdut.b_rbl3 xdut.b_rbl4 xdut.b_rbl5 xdut.b_rbl6 xdut.b_rbl7 xdut.b_rbl8 xdut.b_rbl9 xdut.b_rbl10 xdut.b_rbl11 xdut.b_rbl12 xdut.b_rbl13 xdut.b_rbl14 xdut.b_rbl15
tran 100p $&t_stop 0 2n uic
* vectors by name
let sae = v(xdut.sae)
let t_rbl0 = v(xdut.t_rbl0)
let t_rbl1 = v(xdut.t_rbl1)
let t_rbl2 = v(xdut.t_rbl2)
let t_rbl3 = v(xdut.t_rbl3)
let t_rbl4 = v(xdut.t_rbl4)
let t_rbl5 = v(xdut.t_rbl5)
let t_rbl6 = v(xdut.t_rbl6)
let t_rbl7 = v(xdut.t_rbl7)
let t_rbl8 = v(xdut.t_rbl8)
let t_rbl9 = v(xdut.t_rbl9)
let t_rbl10 = v(xdut.t_rbl10)
let t_rbl11 = v(xdut.t_rbl11)
let t_rbl12 = v(xdut.t_rbl12)
let t_rbl13 = v(xdut.t_rbl13)
let t_rbl14 = v(xdut.t_rbl14)
let t_rbl15 = v(xdut.t_rbl15)
let b_rbl0 = v(xdut.b_rbl0)
let b_rbl1 = v(xdut.b_rbl1)
let b_rbl2 = v(xdut.b_rbl2)
let b_rbl3 = v(xdut.b_rbl3)
let b_rbl4 = v(xdut.b_rbl4)
let b_rbl5 = v(xdut.b_rbl5)
let b_rbl6 = v(xdut.b_rbl6)
let b_rbl7 = v(xdut.b_rbl7)
let b_rbl8 = v(xdut.b_rbl8)
let b_rbl9 = v(xdut.b_rbl9)
let b_rbl10 = v(xdut.b_rbl10)
let b_rbl11 = v(xdut.b_rbl11)
let b_rbl12 = v(xdut.b_rbl12)
let b_rbl13 = v(xdut.b_rbl13)
let b_rbl14 = v(xdut.b_rbl14)
let b_rbl15 = v(xdut.b_rbl15)
let st0 = v(xdut.xsa.xpair0.xcolumn0.st)
let st1 = v(xdut.xsa.xpair0.xcolumn1.st)
let st2 = v(xdut.xsa.xpair1.xcolumn0.st)
let st3 = v(xdut.xsa.xpair1.xcolumn1.st)
let st4 = v(xdut.xsa.xpair2.xcolumn0.st)
let st5 = v(xdut.xsa.xpair2.xcolumn1.st)
let st6 = v(xdut.xsa.xpair3.xcolumn0.st)
let st7 = v(xdut.xsa.xpair3.xcolumn1.st)
let st8 = v(xdut.xsa.xpair4.xcolumn0.st)
let st9 = v(xdut.xsa.xpair4.xcolumn1.st)
let st10 = v(xdut.xsa.xpair5.xcolumn0.st)
let st11 = v(xdut.xsa.xpair5.xcolumn1.st)
let st12 = v(xdut.xsa.xpair6.xcolumn0.st)
let st13 = v(xdut.xsa.xpair6.xcolumn1.st)
let st14 = v(xdut.xsa.xpair7.xcolumn0.st)
let st15 = v(xdut.xsa.xpair7.xcolumn1.st)
let sb0 = v(xdut.xsa.xpair0.xcolumn0.sb)
let sb1 = v(xdut.xsa.xpair0.xcolumn1.sb)
let sb2 = v(xdut.xsa.xpair1.xcolumn0.sb)
let sb3 = v(xdut.xsa.xpair1.xcolumn1.sb)
let sb4 = v(xdut.xsa.xpair2.xcolumn0.sb)
let sb5 = v(xdut.xsa.xpair2.xcolumn1.sb)
let sb6 = v(xdut.xsa.xpair3.xcolumn0.sb)
let sb7 = v(xdut.xsa.xpair3.xcolumn1.sb)
let sb8 = v(xdut.xsa.xpair4.xcolumn0.sb)
let sb9 = v(xdut.xsa.xpair4.xcolumn1.sb)
let sb10 = v(xdut.xsa.xpair5.xcolumn0.sb)
let sb11 = v(xdut.xsa.xpair5.xcolumn1.sb)
let sb12 = v(xdut.xsa.xpair6.xcolumn0.sb)
let sb13 = v(xdut.xsa.xpair6.xcolumn1.sb)
let sb14 = v(xdut.xsa.xpair7.xcolumn0.sb)
let sb15 = v(xdut.xsa.xpair7.xcolumn1.sb)
wrdata split.txt vdd clk sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 t_rbl0 t_rbl1 t_rbl2 t_rbl3 t_rbl4 t_rbl5 t_rbl6 t_rbl7 t_rbl8 t_rbl9 t_rbl10 t_rbl11 t_rbl12 t_rbl13 t_rbl14 t_rbl15 b_rbl0 b_rbl1 b_rbl2 b_rbl3 b_rbl4 b_rbl5 b_rbl6 b_rbl7 b_rbl8 b_rbl9 b_rbl10 b_rbl11 b_rbl12 b_rbl13 b_rbl14 b_rbl15 st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
.endc
.end
