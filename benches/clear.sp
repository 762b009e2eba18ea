* fendram clear bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/clear.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Every cell of the written rows and of both dummy rows starts at 0.7 VDD, well above a written 1.
.ic v(xdut.xarrt.xp0_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp0_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp0_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp0_xcd1_sn)={0.7*vdd} v(xdut.xarrt.xp1_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp1_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp1_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp1_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrt.xp2_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp2_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp2_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp2_xcd1_sn)={0.7*vdd} v(xdut.xarrt.xp3_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp3_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp3_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp3_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrt.xp4_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp4_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp4_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp4_xcd1_sn)={0.7*vdd} v(xdut.xarrt.xp5_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp5_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp5_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp5_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrt.xp6_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp6_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp6_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp6_xcd1_sn)={0.7*vdd} v(xdut.xarrt.xp7_xc00_sn)={0.7*vdd} v(xdut.xarrt.xp7_xcd0_sn)={0.7*vdd} v(xdut.xarrt.xp7_xc01_sn)={0.7*vdd} v(xdut.xarrt.xp7_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrb.xp0_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp0_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp0_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp0_xcd1_sn)={0.7*vdd} v(xdut.xarrb.xp1_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp1_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp1_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp1_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrb.xp2_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp2_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp2_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp2_xcd1_sn)={0.7*vdd} v(xdut.xarrb.xp3_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp3_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp3_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp3_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrb.xp4_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp4_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp4_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp4_xcd1_sn)={0.7*vdd} v(xdut.xarrb.xp5_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp5_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp5_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp5_xcd1_sn)={0.7*vdd}
.ic v(xdut.xarrb.xp6_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp6_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp6_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp6_xcd1_sn)={0.7*vdd} v(xdut.xarrb.xp7_xc00_sn)={0.7*vdd} v(xdut.xarrb.xp7_xcd0_sn)={0.7*vdd} v(xdut.xarrb.xp7_xc01_sn)={0.7*vdd} v(xdut.xarrb.xp7_xcd1_sn)={0.7*vdd}

.control
set num_threads=1
* Device bypass is turned off, because clear_mv is a level judged against 100 mV, not a decision.
option bypass=0
set wr_singlescale
set wr_vecnames
* save the measured nodes
save vdd clk xdut.clr xdut.xarrt.xp0_xc00_sn xdut.xarrt.xp7_xc01_sn xdut.xarrb.xp0_xc00_sn xdut.xarrb.xp7_xc01_sn xdut.xarrt.xp0_xcd0_sn xdut.xarrt.xp7_xcd0_sn xdut.xarrb.xp0_xcd0_sn xdut.xarrb.xp7_xcd0_sn
* run from the supply ramp
tran 100p $&t_stop 0 2n uic
* name the cells by row and column
let clr = v(xdut.clr)
let t_r0_c0 = v(xdut.xarrt.xp0_xc00_sn)
let t_r0_c15 = v(xdut.xarrt.xp7_xc01_sn)
let b_r0_c0 = v(xdut.xarrb.xp0_xc00_sn)
let b_r0_c15 = v(xdut.xarrb.xp7_xc01_sn)
let t_d_c0 = v(xdut.xarrt.xp0_xcd0_sn)
let t_d_c14 = v(xdut.xarrt.xp7_xcd0_sn)
let b_d_c0 = v(xdut.xarrb.xp0_xcd0_sn)
let b_d_c14 = v(xdut.xarrb.xp7_xcd0_sn)
* write the vectors
wrdata clear.txt vdd clk clr t_r0_c0 t_r0_c15 b_r0_c0 b_r0_c15 t_d_c0 t_d_c14 b_d_c0 b_d_c14
.endc
.end
