# Cycle flag clear

## Failure

The cycle flag ACT (a dfrtp_4) was held in reset by P3_N from the rise of P3 until P3 fell again. P3 falls only after ACT has fallen and the pulse chain has run down behind it, so the reset lasted far longer than the flip-flop needs. In a cycle that the replica's fallback ends at power-up, the review found the reset released 1.32 ns before the next edge at ss, 1.62 V, -40 C, against a recovery time of 0.68 ns. A later release would drop the next operation with Q holding its old word.

A first repair reset ACT with a pulse of one clkdlybuf4s50 cell from the rise of P3. In the whole-macro probe of doc/notes/wbl-release.md at ss, -40 C, run on the tree of 9a05471 with that pulse and the replica load of 280c06f (never committed), the pulse lasted 0.59 ns and ACT crossed mid-rail only 0.10 ns before it ended (0.12 ns at ff), which is too little to be sure that both latches of the flip-flop were reset.

## Fix

DONE_N is now the nand of P3 and of P3_N delayed by two clkdlybuf4s50 cells. It is a pulse from the rise of P3 that ends whatever P3 does afterwards. Its width comes from delay cells that track the flip-flop across corners rather than from ACT's own fall, so no path from ACT feeds back into its reset.

## Check

The fallback bench starts at ss with the replica cells at 0 V and never releases SLEEP, so its first write ends through the fallback. It then writes word 12 and reads it back, and prints the bits read wrong (after_fallback, at most 0 at ss) and the time from the end of the clear pulse to the next edge. `signoff sim signoff/fendram.toml fallback --corner ss` on commit 280c06f gave 0 bits wrong and 6.43 ns. In that run the fallback fired 6.35 ns after the edge, the pulse lasted from 12.56 to 13.74 ns, and ACT fell at 13.05 ns. In the two normal cycles after it the pulse lasted 1.09 to 1.19 ns and ACT fell 0.49 ns into it. The same deck run with `signoff sim` on a probe configuration that points at the ip/ of 6f90e06 gave 0 bits wrong and 1.89 ns, with the reset held from 12.69 to 18.29 ns after the edge.
