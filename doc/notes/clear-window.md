# Clear window of the write pulse

## Failure

Every write and refresh pulse starts with a clear window in which every WBL of both halves is low, so that each 1 is written from 0 V for the same time. In the first cut the clear ended one delay cell (P1 to P2) after the pulse had started, whatever the word lines did. At ss, 1.62 V, -40 C the row and dummy WWLs rose 0.2 to 0.58 ns after the clear had already ended, so nothing was cleared. Each 1 was topped up from what it held, a dummy 1 written many times sat above a data 1, and 0xFFFF read as 0x0000 or 0xAAAA.

CLR also toggled in every cycle, reads included, although it drives 32 WBL driver inputs and about 185 fF in all.

## Fix

The clear now ends two clkdlybuf4s50 cells after the far half's dummy WWL has risen (an OR of T_WWLD and B_WWLD), so it can only end once the word lines are up, at every corner. P3 holds CLR low until the end of the cycle, so the WBLs do not dip again when the word lines fall, and WR keeps CLR still in read cycles.

The margin is set by the write device, which pulls a storage node down with a time constant of about 0.38 ns at ss, -40 C (0.42/1 um device, about 14 fF). A node that starts at 0.7 VDD needs about 2.4 time constants to fall below 0.1 V. Two clkdlybuf4s50 cells give 1.26 ns at ss, -40 C and 0.54 ns at ff, 85 C. A dlygate4sd3 cell was not used for this, because it is faster at ss, -40 C (0.27 ns) than at tt (0.37 ns).

The replica cells are cleared the same way, two clkdlybuf4s50 cells after their own word line has risen, and the write pulse was made longer (seven clkdlybuf4s50 cells from P1 to P3), so that the time left for writing the 1 after the clear stays near 2 ns at ss.

The crossing of ff transistors with the MIM capacitors high (doc/crossings.md) left a data cell at 119 mV when the clear ended, because the data row's WWL rises 0.14 ns after the far dummy's and the larger storage capacitor slows the node. The clear, the replica's clear and the write pulse now each have one clkdlybuf4s50 cell more (three, three and eight), and the wake pulse that rewrites the replica has eight cells to match.

## Check

The clear bench writes 0xFFFF to word 0 and to word 8, with every cell of both rows and of both dummy rows starting at 0.7 VDD, and prints the highest storage level of a written 1 when CLR falls (clear_mv, at most 100 mV at every corner). `signoff sim signoff/fendram.toml clear --corner ss` gave 10.28 mV. The fault clear_from_pulse_start ends the clear at the start of the pulse and must fail this row.
