# Mismatch reads on the column-pair slice

The cold read and retention benches simulate the same slice (benches/slice.inc): fendram_array_pair, fendram_bitline_pair and fendram_sense_pair of both halves for columns 0 and 1, with the wire loads of the floorplan and an inverter on every driven line. benches/retention_stimulus.py writes both schedules. A read cycle fires SAE 1.2 ns after the word lines fall, at every corner, and a refresh cycle rewrites both dummy rows with the dummy pattern.

## Cold read

The bench writes the slice once at ss and sf, 1.62 V, -40 C, and reads it straight back. Even rows are written from the top half and odd rows from the bottom, so every row holds a 1 and a 0, both halves carry a checkerboard down each column, and each latch resolves toward either node on either side. Both dummy rows are written right after the data. The 16 reads give 32 bits, and the bench prints the errors and the smallest split at the latch's own nodes (ST and SB) when SAE crosses mid-rail.

The slice fires SAE 1.2 ns after the word lines at every corner, a timing that suits ff. The macro's sense nodes hold far more at ss (410 mV in the split bench, in the .ci/run of commit 4d555c9) than the slice's latch nodes (50 to 99 mV below), so the row cold_mismatch_read errs on the safe side.

## Aged reference

The retention bench writes both dummy rows in the cycle after the data. 10 us later, before any refresh, it reads the half that holds 1 in column 0 and 0 in column 1, so the reference is as old as the data. Column 0's 1s give the smallest splits of the slice, fresh or aged. These reads count both columns, so each aged reference meets a 1 and a 0, and over the bench's two passes (0 in the top half, then in the bottom half) each latch resolves toward either node. A sample reads 32 bits this way. A refresh of both dummy rows then precedes the fresh reads of the 10 us and 40 us waits, which therefore start 0.18 us and 0.02 us after their nominal wait.

## Results

| Row | Corner | Samples | Errors | Smallest split at each sample |
|---|---|---|---|---|
| cold_mismatch_read | ss | 20 | 0 | 50.1 to 99.4 mV (sigma 12.8 mV) |
| cold_mismatch_read | sf | 20 | 0 | 210.4 to 263.3 mV (sigma 14.9 mV) |
| aged_reference | ff | 40 | 0 of 32 | 599.9 to 698.4 mV (sigma 22.8 mV) |
| retention_10us | ff | 40 | 0 of 32 | 595.8 to 692.8 mV (sigma 23.2 mV) |
| retention_40us | ff | 40 | 0 of 32 | 595.6 to 693.2 mV (sigma 23.3 mV) |

The cold splits are at the latch's nodes and the retention splits at the RBLs. The cold figures are from `signoff sim signoff/fendram.toml cold_read -j 3` on commit d211a14 (commit f3bdaf9 gave the same), and the retention figures from `signoff sim signoff/fendram.toml retention -j 3` on commit 734b327. A run of the retention bench on commit f3bdaf9, which read both halves against the aged reference (64 bits a sample), gave 599.9 to 698.3 mV for those reads, the same smallest split as the half with 1 in column 0 alone.

The cold bench keeps the configuration's device bypass. The worst ss sample (seed 13) run again without bypass read the same 32 bits and gave a smallest split of 50.2 mV against 50.1 mV.

## Run time

A cold read run takes about 15 s of CPU, and the row's 40 runs took 611 s in the run above. The retention row's 40 samples took 2,355 s of CPU in the run above, 59 s a sample, with about eight other simulations on the 8 cores. Against the former bench (commit af99b08) a sample needs 32,857 Newton iterations instead of 28,526 (7,276 time points instead of 6,306), 15% more, because the aged reads add 16 cycles and one refresh of both dummy rows replaces two refreshes of one. Two pairs of single samples run side by side took 52 and 42 s for the former bench and 49 and 52 s for this one, so the machine's load moves the CPU time more than the change does. A sample still misses the plan's 30 s, as the former bench did.

Each active cycle costs about 70 time points of 4.5 Newton iterations. Most of the points follow the edges of the PWL sources, because ngspice restarts with a step of a tenth of the edge after every breakpoint. Two cheaper forms were tried on sample 1 at ff and not taken:

- Ideal sources in place of the 68 driver inverters cut the CPU time by more than half, but moved the smallest splits from 661 mV to 255 mV (1s) and from 926 mV to 1242 mV (0s), since the lines lose the inverters' delays and output resistance.
- trtol = 15 saved about 10% and moved the splits by up to 8 mV.
