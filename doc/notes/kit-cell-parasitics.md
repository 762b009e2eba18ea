# Kit cells with their layout parasitics

## Failure

Every whole-macro figure had been simulated with the kit's standard cells taken from the bare sky130_fd_sc_hd SPICE netlist, which gives no junction areas and no wiring inside a cell. The control, the replica and every sense column were built from those cells, so their delays and their switched capacitance were both low.

signoff/fendram.toml now lists each kit cell as a leaf with the kit's own layout, so signoff extracts it with Magic (junction areas and wiring capacitance) wherever a deck calls it, as it does the drawn array. The harness also drives CLK through a clkbuf_4 and gives every input 20 fF of route. On the standard-cell periphery these runs gave the following.

| Bench | Corner | Figure | Commit |
|---|---|---|---|
| access | ss, 1.62 V, -40 C | clock to Q 7.03 ns, against 6 ns | bc9c877 |
| access | ss, 1.62 V, 85 C | clock to Q 6.30 ns | bc9c877 |
| power, D and every Q bit changing in every operation | tt | 0.719 mW, against 0.6 mW | 6bd46e0 |
| fallback, power-up with SLEEP low, a write and three reads after the fallback cycle | ss, 1.62 V, -40 C | 16 bits wrong, cycle flag clear 0.74 ns before the next edge, fallback chain still high 4.64 ns after it | 59c541d |

Each run is `signoff sim signoff/fendram.toml BENCH --corner CORNER` on the named commit. The fallback chain of eight clkdlybuf4s50 cells delayed the fall of ACT as much as its rise, so it was still high when the next cycle began, and that cycle's SAE fired early (doc/notes/replica-fallback-reset.md).

## Fix

The control, the replica's timing path and the sense output stage are hand-written transistor subcircuits, with junction areas on every device and a wire capacitor on every net between gates.
- The control has static master-slave registers on two shared clock phases, latch-and-nand clock gates, a cycle flag for each half, the precharge end four stages after the data half's pair switches, two-input read enables and a transmission-gate write-data select. The pulse chain, the clear delay and the flag clear pulse stay kit cells, because the clear and write windows that the slice rows compare rest on them.
- The replica has a fallback of three steps that ACT resets at once, a trim chain of custom steps with one transmission gate for each tap, and custom SAE, ISO and ISO_N drivers. The wake pulse has five delay cells (doc/notes/wake-rewrite-margin.md).
- Each sense column ends in a ratioed cross-coupled latch pulled down by stacked set and reset pairs, and a Q driver.

The runs of the merged tree (commit cb2c458, the same benches) gave clock to Q of 3.35 ns at ss, -40 C and 3.21 ns at 85 C, 0.655 mW at tt, a bitline split of 191 mV at fs, and at tt, ss, ff and fs a fallback run with no bit wrong, the flag clear at least 3.84 ns and the fallback chain low at least 4.30 ns before the next edge (both at ss).

## Still open

Active power misses 0.6 mW. Three attempts are recorded, each measured with `signoff sim signoff/fendram.toml power --corner tt`.

| Attempt | Power | Commit |
|---|---|---|
| standard-cell periphery, extracted cells | 0.7190 mW | 6bd46e0 |
| 1. custom control, the rest as before | 0.6847 mW | 857986c |
| 2. custom replica timing path, the rest as before | 0.6847 mW | 0e66012 |
| 3. custom sense output stage, the rest as before | 0.7232 mW | 80d459b |
| all three merged | 0.6550 mW | cb2c458 |

A lower-energy variant of the output stage (a 0.15 um pfet on the latch and a smaller Q driver, commit 6530d8f) gave 0.7158 mW but left Q0 unflipped in one read of the access bench at ss, -40 C, so it was dropped.

A breakdown run of the merged tree's power bench at tt with a 0 V source in each block's supply (a scratch copy of the deck, not kept) gave 230 uW in the control, 129 uW in the replica, 82 uW in the sense amplifiers, 130 uW in both halves' bitlines and 82 uW in both decoders. Inside the control, the same kind of run gave 56 uW in the kit delay cells of the pulse chain, the clear delay and the flag clear, 35 uW in the address, operation and flag registers with the half selects, 19 uW in the clock gates, 18 uW in the data registers and write-data selects, and 103 uW in the rest (precharge, read enables, output selects, and the kit cells that drive WEN, CLR and the word-line pulse). A scratch run of one stage put a custom stage of two 0.42 um inverters with 0.5 um channels, with an output inverter pair, at 24 fC a cycle against 41 fC for a clkdlybuf4s50 with its parasitics at tt, with a delay ratio between ss and tt of 1.59 against 1.75. The pulse chain and the write drivers are the next candidates, and each moves the clear and write windows that the slice rows compare.
