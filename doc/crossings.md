# Corner crossings

The locked corners put the slow transistors at -40 C with high capacitance, and the fast ones at 1.98 V and 85 C with low capacitance. The crossings run each block's shortest bench where those pairings are broken: slow transistors when hot, fast transistors at the low supply, and the passives against the transistors. They are run by `make crossings`, outside CI, and nothing of them is a row of signoff/fendram.toml.

| Crossing | Process | VDD | Temperature | res, cap | MIM storage and boost | Wire loads |
|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high, high | 13.33 fF, 3.46 fF | 1.2 times nominal |
| ff_low_supply | ff | 1.62 V | 85 C | low, low | 9.05 fF, 1.98 fF | 0.8 times nominal |
| fs | fs | 1.62 V | 85 C | nominal | 11.05 fF, 2.65 fF | nominal |
| ff_cap_high | ff | 1.98 V | 85 C | low, high | 13.33 fF, 3.46 fF | 1.2 times nominal |
| ss_cap_low | ss | 1.62 V | -40 C | high, low | 9.05 fF, 1.98 fF | 0.8 times nominal |

fs is the locked corner of that name, which is already fast and hot at the low supply. Its offset, clear and wake runs repeat those of CI, and it adds the retention bench, which the locked rows run only at ff. The MIM values are those of the kit's sky130_fd_pr__cap_mim_m3_1 at 2.2 by 2.2 um and 1 by 1 um for each cap key.

| Bench | Blocks | Run at each crossing |
|---|---|---|
| offset | sense pair | 5 mismatch samples of the six-step search |
| crossing_retention | array, bitline and sense slice of one column pair | 2 mismatch samples |
| crossing_clear | pulse chain, bitline, decoder and array, in the whole macro | 1 run |
| crossing_wake | control, replica and decoders, in the whole macro | 1 run |

Each bench is judged by the limit of its locked row or of the project's clear row: sa_offset_sigma, retention_10us, retention_bits, retention_40us (stretch), clear and t_wake.

## Capacitance at a corner

signoff's header loads the kit's parameter and rescap files for the corner's res and cap keys, so the MIM capacitors follow cap. The estimated wire loads are plain capacitors (ip/fendram_wires.spice, the replica's row wires and RRDEN load, the retention bench's own copies and the 15 fF Q route of each bench), and they do not follow it. The locked ss and ff corners therefore simulate them at their nominal values. The netlists have no resistor, so res moves nothing.

For the crossings, crossings/decks.py writes the retention, clear and wake benches to build/crossings/ with every plain capacitor of the bench and the IP altered, before the transient, to its value times the kit's metal-finger capacitance factor sky130_fd_pr__model__cap_vpp_finger__cor. The kit sets that factor in rescap/res_*__cap_*__lin.spice to 1.2 at cap high, 0.8 at cap low and 1 otherwise. Each deck prints the factor as wire_scale, and wire_applied, the last altered capacitor over its target, which must be 1. RRDEN's 45 fF holds the other decode inputs as well as the wire and is scaled with the rest. Since commit 1bee515 the estimated wires of ip/fendram_wires.spice and benches/slice.inc are written as their value times wire_scale, the same factor, so they follow the corner's cap key in every run, and the script leaves them alone. Any other capacitor given by an expression stops the script. The tables below come from runs before that change, when the script scaled those wires itself.

The offset bench is run as it stands. The sense pair has no capacitor of its own, so its figures at ff_cap_high and ss_cap_low are those of the locked ff and ss corners (`signoff sim signoff/fendram.toml offset --corner ff,ss --samples 5` at commit d565a42 gave the same 6.723 mV at both).

## Running

```
make crossings
```

The target writes the decks, runs `signoff sim crossings/fendram_crossings.toml` on the offset bench with 5 samples and then on the three crossing benches, two simulations at a time (CROSSING_JOBS), and prints the CPU time of each run and the tables below. It fails when a row is missed or a run gives no figure. crossings/fendram_crossings.toml includes signoff/fendram.toml and adds the four new corners, the three benches and their rows, so it must stay out of signoff/, where CI would run it.

## Results

The figures below are from `make crossings` at commit 6ddb493, whose circuits are those of af99b08, and the tables were printed by crossings/table.py at commit d565a42 from that run's folders (build/signoff/crossings_offset and build/signoff/crossings_blocks). The first table holds each row's worst figure over the samples, or the sigma of the offset samples. The second holds the other figures that the benches printed, least to greatest over the samples.

| Bench | Row | Limit | ss_hot | ff_low_supply | fs | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|---|---|
| offset | sa_offset_sigma | at most 10 mV (stretch) | 6.723 | 6.573 | 6.573 | 6.723 | 6.723 |
| crossing_retention | crossing_retention_10us | at most 0 | 0 | 0 | 0 | 0 | 0 |
| crossing_retention | crossing_retention_bits | at least 32 | 32 | 32 | 32 | 32 | 32 |
| crossing_retention | crossing_retention_40us | at most 0 (stretch) | 0 | 0 | 0 | 0 | 0 |
| crossing_clear | crossing_clear | at most 100 mV | 44.36 | 24.97 | 54.91 | 119.3 (missed) | 5.93 |
| crossing_wake | crossing_t_wake | at most 40 ns | 24.4 | 22.75 | 23.64 | 21.96 | 24.68 |

| Bench | Printed figure | ss_hot | ff_low_supply | fs | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|---|
| crossing_clear | wire_applied | 1 | 1 | 1 | 1 | 1 |
| crossing_clear | wire_scale | 1.2 | 0.8 | 1 | 1.2 | 0.8 |
| crossing_retention | wire_applied | 1 | 1 | 1 | 1 | 1 |
| crossing_retention | wire_scale | 1.2 | 0.8 | 1 | 1.2 | 0.8 |
| crossing_retention | worst_split_40us_mv | 56.92 to 69.21 | 333.3 to 366.2 | 88.49 to 114.9 | 629.3 to 644.8 | 70.64 to 98.03 |
| crossing_retention | worst_split_mv | 59.48 to 71.86 | 334.6 to 361.7 | 89 to 115.7 | 627.3 to 643.8 | 69.92 to 97.18 |
| crossing_wake | wire_applied | 1 | 1 | 1 | 1 | 1 |
| crossing_wake | wire_scale | 1.2 | 0.8 | 1 | 1.2 | 0.8 |
| offset | offset_mv | -5 to 13 | -5 to 13 | -5 to 13 | -5 to 13 | -5 to 13 |

Every crossing passes except the clear at ff_cap_high. The clear and wake figures at fs equal those of the CI run of commit 4d555c9 (54.91 mV and 23.64 ns), as they must with a wire factor of 1. The smallest retention split is 56.9 mV, after 40 us at ss_hot, against 627 mV at ff_cap_high. The locked retention rows run only at ff.

The run took 16 minutes with two simulations at a time and 28.7 CPU-minutes, from the sampler of .ci/cputime.py.

| Bench | Runs | CPU-minutes |
|---|---|---|
| offset | 25 | 2.70 |
| crossing_retention | 10 | 8.01 |
| crossing_clear | 5 | 10.29 |
| crossing_wake | 5 | 7.57 |

A whole-macro run holds about 2.7 GB. In an earlier run (commit d59fbe5, with the same circuits and decks) the kernel's out-of-memory killer stopped the wake run at ss_cap_low (ngspice exit code -9) while other jobs filled the machine's memory, and a rerun alone gave the same 24.68 ns. Look for that exit code before you suspect the circuit.

## Failure at ff_cap_high

The clear bench printed clear_mv = 119.28 mV at ff_cap_high, against 100 mV. The written data row's WWL rises 0.14 ns after the far dummy WWL that times the end of the clear, and with the high MIM corner its storage nodes fall with a time constant of about 0.29 ns, so a node that starts at 0.7 VDD is still at 119 mV when CLR falls. The far dummy row of the same pulse ends at 75 mV. A copy of the run with the wire loads at nominal gave 119.25 mV and one with the MIM at nominal and the wires high gave 82.50 mV, so the MIM corner is the cause. doc/notes/clear-window-cap-high.md has the waveforms and the options for a fix. The clear has since been given a third delay cell, which brought this case to 45.3 mV (doc/notes/clear-window-cap-high.md).

## Not run

- The access, split, march and power benches, which are longer than the wake bench, at any crossing.
- More mismatch samples than 5 for the offset search and 2 for retention.
- Crossings other than the five above, such as sf when hot, ss at 1.98 V or tt at either end of the range.
- The passive crossings with the wire loads and the MIM moved apart, except for the two copies of the failing clear run.
- Wire resistance, which no netlist models yet.
