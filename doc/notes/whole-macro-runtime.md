# Run time of the whole-macro benches

## Failure

The first march run at tt had used 17 minutes of CPU time without finishing. The deck asked for `tran 20p`, which also caps ngspice's internal step at 20 ps, so the 1.98 us run needs at least 100,000 time points. The macro has about 4,800 MOSFETs, which the kit's models turn into 25,722 circuit equations, and each Newton iteration took 30 to 50 ms with the default sparse solver.

## Fix

The decks give a maximum step of 2 ns (`tran 100p T 0 2n`), and the active part of each cycle keeps short steps from the truncation-error control. The configuration sets the KLU solver and device bypass, which together with the default trapezoidal method cut a test run of four cycles from 90 s to 52 s. Looser tolerances (reltol 2e-3, abstol 1e-10) saved another 10% and were not taken. The march at tt then took about 34 minutes of CPU time, or about 20 s for each active cycle.

Each Q is loaded with the first gate of the host logic (an inv_1) and 15 fF of route.

## CPU time of a CI run

A CI run must stay under 200 CPU-minutes, because it can land on a machine with 2 cores and 120 minutes. It does not yet. Six attempts have been made.

1. Shorter stimuli. The march was cut to 2 idle and 64 active cycles, in which each word is read by its REF, the split to 22 cycles and the power bench to 18. A projection from single runs of each bench on commit dbde5e8 and its neighbours gave about 430 CPU-minutes, of which the march at five corners took about 200 and the 40 retention samples 82.
2. Fewer devices and shorter runs. The decoder and bitline gates were written with one device per stack position (3,720 MOSFETs in the macro against 4,572, doc/notes/decoder-bitline-gates.md), the data registers clock only in write cycles, each Q is loaded by an inv_1 in place of a flip-flop, and the retention bench writes a row of each half per cycle and reads each half as one block, which halves its iterations.
3. Shorter wake and clear runs, of three cycles each.
4. The false operating point at sf (doc/notes/sf-operating-point.md) was traced to true gmin stepping, but turning gmin stepping off left the wake deck's transient operating point unfinished after 30 minutes, so it stays. Fewer devices switch in each cycle now (the sense amplifiers only in reads, two fewer fallback cells), which changes the power more than the CPU time. The split bench had to give up device bypass (doc/notes/split-bypass.md), which costs it about half as much again.
5. The power-up ramp (doc/notes/power-up-ramp.md). Every whole-macro deck starts from 0 V with `uic`, so none solves an operating point, and the false one at sf is gone. The march took 1,140 s of CPU at tt, 1,371 s at ss, 1,131 s at ff, 1,587 s at sf and 1,029 s at fs (`signoff sim signoff/fendram.toml march --corner C` on the tree of commit e72da68, five at once), against 29.1, 35.5, 28.0, more than 39 and 25.7 minutes in the table below. The planted clear fault now aims at the row clear_ss, judged at ss alone, so it reruns one clear run and not five.
6. The custom periphery (doc/notes/kit-cell-parasitics.md). The control, the replica's timing path and the sense output stage became hand-written transistor subcircuits, in the same change that began to simulate the remaining kit cells from their extracted layouts and added the fallback bench at four corners. The .ci/run of commit 0e4130a took 63 minutes with 5 runs at once and 270 CPU-minutes, of which its sampler filed the march at 118.3, the split at 41.3, the model at 17.8, the retention samples at 13.9, the wake bench at 12.4, the fallback bench at 11.2, the clear bench at 9.4 and the access bench at 8.9. No run separated the three changes' shares, so what each costs or saves is not known.

The table gives the CPU time of `signoff sim signoff/fendram.toml BENCH --corner CORNER` runs under `/usr/bin/time`, each in its own copy of the project, on the netlists of commit 557bb2d, with six to eight other simulations on the 8 cores at the same time.

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| march | 29.1 min | 35.5 min | 28.0 min | more than 39 min | 25.7 min |
| split | 9.5 min | | 8.7 min | 14.3 min | 7.9 min |
| wake | 1.3 min | 2.2 min | 1.2 min | 9.6 min | 1.4 min |
| clear | 2.3 min | 2.5 min | 1.6 min | 10.0 min | 1.3 min |
| access | | 11.3 min, both temperatures | | | |
| power | 7.5 min | | | | |

The .ci/run of commit 4d555c9 on a clean clone took 66 minutes on 8 cores and 323 CPU-minutes. The .ci/run of commit 13d3258, with the extracted array in every whole-macro bench and the split bench without device bypass, took 71 minutes with 7 runs at once and 396 CPU-minutes, which its sampler filed as follows.

| Bench | Runs | CPU-minutes, 4d555c9 | CPU-minutes, 13d3258 | CPU-minutes, 0005052 |
|---|---|---|---|---|
| march | 5 | 156.5 | 180.9 | 200.7 |
| split | 5 | 48.3 | 77.2 | 87.4 |
| retention | 40 | 31.9 | 35.0 | 44.1 |
| clear | 5 | 17.9 | 18.2 | 20.3 |
| fault clear_from_pulse_start | 5 | 15.8 | 17.3 | 18.5 |
| wake | 5 | 15.5 | 16.8 | 19.4 |
| offset | 150 | 15.0 | 15.1 | 17.2 |
| access | 2 | 10.6 | 12.8 | 13.4 |
| cold_read | 40 | | 8.7 | 10.9 |
| power | 1 | 7.3 | 7.8 | 9.3 |
| model | 3 | | | 16.9 |
| fault sleep_clock_gate_enabled | 1 | | | 5.7 |
| trim_flow | 1 | | | 5.8 |
| trim_bench and its fault | 2 | | | 4.5 |
| array DRC, LVS and extraction | | | under 0.5 | under 0.5 |
| pytest and other processes | | 4.5 | 6.6 | 5.4 |

The .ci/run of commit 0005052, which adds the model, the trim logic and their faults and lets the estimated wires follow the corner's capacitance, took 86 minutes with 7 runs at once and 480 CPU-minutes. The offset search, whose deck and circuit did not change, took 17.2 CPU-minutes against 15.1 in the run of 13d3258, so part of the rise is the machine's, not the design's.

The march alone takes about 180 to 200 CPU-minutes. Each active cycle costs 20 to 35 s of CPU, of which about 68% is the evaluation of the devices (ngspice's `rusage` on a four-cycle probe at tt), and bypass saves only a third of that, because most devices move in every cycle. The march at sf ran past the bench's former limit of 40 minutes, so the limit is now 120.

Every run at sf starts from a false operating point. ngspice's dynamic gmin stepping fails and true gmin stepping ends on a solution in which the clock buffer's output sits at 0.76 V with its input at 0 V and VDD supplies about 1 A. The transient recovers and every figure at sf was correct, but each run at sf costs several CPU-minutes more than at ss. doc/notes/sf-operating-point.md traces it to true gmin stepping and records what was tried.

The .ci/run of commit e1848d1, the first with the power-up ramp, took 39 minutes with 7 runs at once and 234 CPU-minutes (230 sampled). Its sampler filed the march at 104.1, the split at 43.1, the retention samples at 14.1, the model at 14.1, the access bench at 7.9, the clear bench at 7.7, the wake bench at 7.2, the offset search at 6.8, the power bench at 5.1, the cold reads at 4.6 and the fallback bench at 1.4 CPU-minutes, and the three planted faults of the macro at 7.2. The march at sf took 27 minutes against more than 39 before the ramp. The .ci/run of commit 08b609c gave the same figures and took 38 minutes and 224 CPU-minutes (221 sampled).
