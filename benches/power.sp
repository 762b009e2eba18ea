* fendram power bench
.include ../ip/fendram.spice
.include harness.inc
.include stim/power.sp
.param vdd=1.8
.ic v(xdut.act)=0

* Device bypass stays on, because every latch input of the split bench, which runs without it,
* is far above 100 mV at every corner.
.control
set num_threads=1
save vdd clk i(vdd)
tran 100p $&t_stop 0 2n uic
* average supply power
meas tran i_avg avg i(vdd) from=$&t_warm to=$&t_stop
let p_avg_mw = -i_avg * vecmax(v(vdd)) * 1e3
print p_avg_mw
.endc
.end
