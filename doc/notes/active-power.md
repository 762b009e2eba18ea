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

## Next steps

Not done yet. The changes below are expected to take about 100 uW away and must each be shown on the power, access and split benches:
- end a replica without charge at the falling clock edge instead of through ten delay cells;
- fire the sense amplifiers, ISO and ISO_N only in read and refresh cycles, and take RDT and RDB straight from the half selects, which the output latch then no longer needs to see gated;
- a shorter tap for the bench's TRIM code, because the split at SAE is far above what the latch needs (401 mV at ss, -40 C).
