# Run time of the whole-macro benches

## Failure

The first march run at tt had used 17 minutes of CPU time without finishing. The deck asked for `tran 20p`, which also caps ngspice's internal step at 20 ps, so the 1.98 us run needs at least 100,000 time points. The macro has about 4,800 MOSFETs, which the kit's models turn into 25,722 circuit equations, and each Newton iteration took 30 to 50 ms with the default sparse solver.

## Fix

The decks give a maximum step of 2 ns (`tran 100p T 0 2n`), and the active part of each cycle keeps short steps from the truncation-error control. The configuration sets the KLU solver and device bypass, which together with the default trapezoidal method cut a test run of four cycles from 90 s to 52 s. Looser tolerances (reltol 2e-3, abstol 1e-10) saved another 10% and were not taken. The march at tt then took about 34 minutes of CPU time, or about 20 s for each active cycle.

The Q loads are kit flip-flops whose clocks are held low, so they load Q through their transparent master latch without switching on every clock, and bypass skips them.

## CPU time of a CI run

A CI run must stay under 200 CPU-minutes, because it can land on a machine with 2 cores and 120 minutes. The march was cut to 2 idle and 64 active cycles, in which each word is read by its REF, the split to 22 cycles and the power bench to 18. Each bench was then run once with `signoff sim signoff/fendram.toml BENCH --corner CORNER` under `/usr/bin/time -v`, the march on commit dbde5e8 and the others on dace7dd or a later commit with the same benches. dbde5e8 differs from dace7dd only in the split's sequence. The sampler .ci/cputime.py watched the march and split runs and came within 2 s of `/usr/bin/time`, which is what it misses at the end of the two processes of each run. The power bench was not run with its shorter stimulus, so p_active has no figure from it yet.

| Bench | Corner | Figures | CPU time |
|---|---|---|---|
| march | tt | bits_correct 512, wbl_margin_ns 0.5037 | 35.7 min (2,140 s) |
| split | tt | split_mv 647.8, bits_correct 160 | 12.4 min (742 s) |
| wake | tt | t_wake_ns 25.03 | 4.0 min (238 s) |
| access | ss, -40 C | no figure, Q0 never rose in cycle 11 | 8.2 min (490 s) |
| retention | ff, no mismatch | errors 0, bits_read 32 | 2.0 min (123 s) |
| offset | ss, no mismatch | offset_mv -1 | 0.14 min (8.6 s) |
| pytest | | 164 passed | 6.5 min (387 s) |

The machine was running about eight other simulations at the time, and the march and split come to about 32 s for each active cycle, against the 25 s that the first cut measured. The two runs also give about 100 s for parsing, the operating point and the idle cycles.

A whole CI run repeats these at every corner and sample that the rows ask for. Taking runs at ss and sf as 1.3 times their tt figure, ff and fs as tt, and the access run at 85 C as the one at -40 C, the projection is:

| Bench | Runs | Projected CPU-minutes |
|---|---|---|
| march | 5 corners | 200 |
| split | 5 corners | 69 |
| wake | 5 corners | 22 |
| access | ss at -40 C and 85 C | 16 |
| power | tt, from the split's cost per cycle | 10 |
| offset | 30 samples at 5 corners | 22 |
| retention | 40 samples at ff | 82 |
| pytest | | 6 |
| total | | about 430 |

That is more than twice the budget. The march at five corners takes the whole budget by itself, because its row names no corners, and the 40 retention samples take 82 CPU-minutes against the 20 that the plan allows for them.
