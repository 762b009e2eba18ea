# Active power

## Failure

The power bench (alternating read and write with seeded random data, tt, 1.8 V, 27 C) gave 0.681 mW in the .ci/run of commit 4d555c9 against the specification's 0.6 mW, up from 0.6007 mW for the first cut. Gating CLR with the write took about 15 uW away, and the repairs of the clear window, the replica row, the isolation and the output stage added more than that.

## Breakdown

A copy of the top level with a 0 V source in the VDD pin of each block instance, run on the power bench at tt (`signoff sim` on a scratch copy of the project, not kept), split its total as follows. That run gave 0.676 mW in all, against 0.681 mW without the extra sources, a difference that was not looked into.

| Block | Power |
|---|---|
| fendram_control | 200 uW |
| fendram_replica | 174 uW |
| fendram_sense | 102 uW |
| fendram_bitline, both halves | 115 uW |
| fendram_decoder, both halves | 86 uW |

A kit clkdlybuf4s50_1 draws 30 fC for each rise and fall at tt (a scratch run of one cell), about 53 fJ a cycle. The replica's fallback chain of ten such cells toggles in every cycle, which is about 30 uW, and SAE, ISO and ISO_N together switch about 280 fF in every cycle, writes included, which is about 46 uW. The sense latches also resolve in write cycles, on nothing.

## Fix

Three changes took the power bench from 0.681 mW to 0.570 mW at tt (`signoff sim signoff/fendram.toml power --corner tt` on the netlists of this change).
- SAE, ISO and ISO_N fire only in reads and refreshes. RD gates the cycle flag into the o21ai that drives them, so the path from the replica's tap to SAE keeps one gate, and a separate small gate gives the control the SAE timing that its pulse chain needs in every cycle. The sense latches and their 280 fF of enables stay still in write cycles.
- The RBLs and the sense nodes stay precharged through write cycles, so PRE_N and its 170 fF move only in reads and refreshes. The replica, which is read in every cycle, takes the ungated ACTD for its own precharge.
- The replica's fallback chain has eight clkdlybuf4s50 cells in place of ten (doc/notes/replica-fallback.md).

A breakdown run of the same netlists before the last two changes (0 V sources in each block's VDD, as above) gave 0.590 mW: control 205 uW, replica 149 uW, sense 63 uW, bitlines 89 uW and decoders 85 uW for both halves.

Two more changes were tried and dropped.
- Ending a replica without charge at the falling clock edge saved the fallback chain's 40 uW, but at sf, -40 C the next cycle was lost (doc/notes/replica-fallback.md).
- Taking RDT and RDB straight from the half selects added about 75 fF of output-latch inputs to HT and HB, whose edges then reached the pair switches and the end of precharge later, and clock to Q at ss, -40 C grew by 0.3 ns.

The 0.45 mW that the design aims at is not reached. The largest remaining parts are the half selects, the precharge and write-enable drivers and the pulse chain in the control, and the replica row's word lines and fallback chain, which move in every cycle.
