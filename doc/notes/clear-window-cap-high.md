# Clear window at ff with high capacitance

## Failure

The clear bench at the crossing ff_cap_high (ff, 1.98 V, 85 C, MIM and wire capacitance high) printed clear_mv = 119.28 mV against the row's 100 mV. The same bench gives 40.66 mV at the locked ff corner, where the capacitance is low. The worst cells are those of the written data row. The far dummy row, written in the same pulse, ends its clear at 75 mV.

## Cause

The clear ends two clkdlybuf4s50 cells after the far dummy WWL has risen, which is 0.91 ns at this corner (far dummy WWL at 44.50 ns, CLR falling through 50% at 45.41 ns in the cycle that writes word 0, from the second copy in the table below, which also saved the word lines and bitlines). The data row's WWL rises 0.14 ns after the far dummy's and is fully up at 44.69 ns, so its cells get 0.72 ns of clear. The high MIM corner raises the storage capacitor from 11.05 fF to 13.33 fF and the boost capacitor from 2.65 fF to 3.46 fF. The storage node then falls through the write device with a time constant of about 0.29 ns, and a node that starts at 0.7 VDD (1.386 V) needs 2.6 time constants to get below 0.1 V. It gets about 2.45.

The wire loads do not matter here. Two copies of the run's deck gave:

| MIM corner | Wire loads | clear_mv |
|---|---|---|
| high | 1.2 times nominal | 119.28 mV |
| high | nominal | 119.25 mV |
| nominal | 1.2 times nominal | 82.50 mV |

The first line is the run of `make crossings`. The other two are `ngspice -b run.sp` on copies of build/signoff/crossings_blocks/spec/crossing_clear/ff_cap_high/run.sp, with `.csparam wire_scale=1` in place of the kit's factor in the second and parameters_cap_nom.spice in place of parameters_cap_high.spice in the third.

By the same time constant, a cell that holds a real written 1 (0.95 V at this corner) would end the clear near 80 mV, and the 1 written after the clear still reached 0.947 V in this run. The row is nevertheless missed as it is written.

## Fix

The clear now has a third clkdlybuf4s50 cell (about 0.27 ns at ff, 85 C and 0.63 ns at ss, -40 C), and the write pulse has one cell more to give that time back, so that the time for writing a 1 stays near 2 ns at ss. The replica's clear and the wake pulse follow. On the netlists of commit 21fcc2b, `signoff sim crossings/fendram_crossings.toml crossing_clear --corner ff_cap_high,ss_hot` gave 45.3 mV at ff_cap_high and 28.0 mV at ss_hot, and the locked clear row gave 7.7 mV at ff and -4.8 mV at ss (`signoff sim signoff/fendram.toml clear`). Ending the clear from the later of the two word lines was not tried. The tables of doc/crossings.md are those of the run before the fix.
