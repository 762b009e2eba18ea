* fendram clear bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/clear.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Every cell of both written rows and of both dummy rows starts well above a written 1.
.ic v(xdut.xarrt.xp0.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp0.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp0.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp0.xcd1.sn)={0.7*vdd} v(xdut.xarrt.xp1.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp1.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp1.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp1.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrt.xp2.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp2.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp2.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp2.xcd1.sn)={0.7*vdd} v(xdut.xarrt.xp3.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp3.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp3.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp3.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrt.xp4.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp4.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp4.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp4.xcd1.sn)={0.7*vdd} v(xdut.xarrt.xp5.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp5.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp5.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp5.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrt.xp6.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp6.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp6.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp6.xcd1.sn)={0.7*vdd} v(xdut.xarrt.xp7.xc00.sn)={0.7*vdd} v(xdut.xarrt.xp7.xcd0.sn)={0.7*vdd} v(xdut.xarrt.xp7.xc01.sn)={0.7*vdd} v(xdut.xarrt.xp7.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrb.xp0.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp0.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp0.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp0.xcd1.sn)={0.7*vdd} v(xdut.xarrb.xp1.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp1.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp1.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp1.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrb.xp2.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp2.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp2.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp2.xcd1.sn)={0.7*vdd} v(xdut.xarrb.xp3.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp3.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp3.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp3.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrb.xp4.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp4.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp4.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp4.xcd1.sn)={0.7*vdd} v(xdut.xarrb.xp5.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp5.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp5.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp5.xcd1.sn)={0.7*vdd}
.ic v(xdut.xarrb.xp6.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp6.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp6.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp6.xcd1.sn)={0.7*vdd} v(xdut.xarrb.xp7.xc00.sn)={0.7*vdd} v(xdut.xarrb.xp7.xcd0.sn)={0.7*vdd} v(xdut.xarrb.xp7.xc01.sn)={0.7*vdd} v(xdut.xarrb.xp7.xcd1.sn)={0.7*vdd}

* Keeps device bypass, because every latch input of the split bench, which runs without it, is
* far above 100 mV at every corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk xdut.clr xdut.xarrt.xp0.xc00.sn xdut.xarrt.xp7.xc01.sn xdut.xarrb.xp0.xc00.sn xdut.xarrb.xp7.xc01.sn xdut.xarrt.xp0.xcd0.sn xdut.xarrt.xp7.xcd0.sn xdut.xarrb.xp0.xcd0.sn xdut.xarrb.xp7.xcd0.sn
tran 100p $&t_stop 0 2n
let clr = v(xdut.clr)
let t_r0_c0 = v(xdut.xarrt.xp0.xc00.sn)
let t_r0_c15 = v(xdut.xarrt.xp7.xc01.sn)
let b_r0_c0 = v(xdut.xarrb.xp0.xc00.sn)
let b_r0_c15 = v(xdut.xarrb.xp7.xc01.sn)
let t_d_c0 = v(xdut.xarrt.xp0.xcd0.sn)
let t_d_c14 = v(xdut.xarrt.xp7.xcd0.sn)
let b_d_c0 = v(xdut.xarrb.xp0.xcd0.sn)
let b_d_c14 = v(xdut.xarrb.xp7.xcd0.sn)
wrdata clear.txt vdd clk clr t_r0_c0 t_r0_c15 b_r0_c0 b_r0_c15 t_d_c0 t_d_c14 b_d_c0 b_d_c14
.endc
.end
