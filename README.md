# fendram

fendram is a 256-bit gain-cell eDRAM hard macro for SKY130, organised as 16 words of 16 bits. It is the scratchpad of a duty-cycled microcontroller. It sleeps with its clock gated, is refreshed only as often as its trimmed retention needs, and reads in one 50 MHz cycle from a single 1.62 V to 1.98 V supply over -40 C to 85 C. The supply must hold steady between the write of a word and its read or refresh. Every block is a hand-written ngspice subcircuit on the kit's sky130_fd_pr devices, with a few sky130_fd_sc_hd delay cells and drivers that are simulated from the kit's extracted layouts, and the only synthesised logic is the production trim controller.

Each bit is a 2T gain cell with a MIM storage capacitor and a read-boost capacitor. The array is open-bitline, with two halves of 8 data rows and a dummy row on either side of a row of 16 latch sense amplifiers. A read of one half is sensed against the far half's dummy row, whose bitlines are shorted in pairs to give a reference midway between a 1 and a 0. A replica bitline, discharged by ordinary cells, fires sense enable through a delay chain that the TRIM pins tap.

You can find the ports, the cycle, timing, power, retention and the production trim in the datasheet, doc/datasheet.md.

## Block diagram

```
    CLK EN WE REF A[3:0] D[15:0] SLEEP                    TRIM[2:0]
                   |                                          |
          +-----------------+    ACT, read enable    +-----------------+
          | fendram_control |----------------------->| fendram_replica |
          |                 |<-----------------------|                 |
          +-----------------+          SAE           +-----------------+
                   | phases, address, write data              |
                   v                                          | SAE, ISO
fendram_decoder --> fendram_array, top    <-- fendram_bitline |
                           | RBL                              |
        Q[15:0] <-- fendram_sense, 16 columns <---------------+
                           | RBL
fendram_decoder --> fendram_array, bottom <-- fendram_bitline
```

The top level, fendram, instantiates these blocks and ip/fendram_wires.spice, which holds the estimated wire loads outside the drawn array. The datasheet lists what each block contains.

## Results

The table holds every row of the locked limits, the project's own rows and the array's row rbl_cap, with the figure at each corner where it was run. The Netlist column says what the row's bench simulates. Every whole-macro bench simulates the drawn array's extracted netlist and the kit's standard cells extracted from their own layouts, with the other blocks as schematics and their estimated wire loads, the slice benches simulate the schematic column pair, and the offset bench one schematic sense pair.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| march_tt | exactly 512 | extracted array | 512 |  |  |  |  |
| march | exactly 512 | extracted array | 512 | 512 | 512 | 512 | 512 |
| t_access | at most 6 ns | extracted array |  | 5.502 |  |  |  |
| retention_10us | at most 0 | schematic slice |  |  | 0 |  |  |
| retention_bits | at least 32 | schematic slice |  |  | 32 |  |  |
| bl_split | at least 20 mV | extracted array | 417.8 | 306.9 | 457.6 | 560 | 147.3 |
| sa_offset_sigma | at most 10 mV (stretch) | schematic sense pair | 6.936 | 6.842 | 6.851 | 6.704 | 6.774 |
| t_wake | at most 40 ns | extracted array | 29.12 | 31.4 | 28.34 | 30.14 | 30.47 |
| p_active | at most 0.6 mW | extracted array | 0.5999 |  |  |  |  |
| p_standby | at most 10 uW | model, schematic cell and slice, extracted macro | 1.668 |  |  |  |  |
| model_retention | at most 20 % | model, schematic cell and slice, extracted macro | 3.319 |  | 4.123 |  |  |
| trim_bench | at most 0 | Icarus, behavioural macro | 0 |  |  |  |  |
| trim_period | at most 20 ns | OpenROAD flow | 20 |  |  |  |  |
| trim_derate | at least 5 % | OpenROAD flow | 5 |  |  |  |  |
| trim_setup_slack | at least 0 ns | OpenROAD flow | 6.636 |  |  |  |  |
| trim_hold_slack | at least 0 ns | OpenROAD flow | 0.2247 |  |  |  |  |
| trim_route | at most 0 | OpenROAD flow | 0 |  |  |  |  |
| t_access_4ns | at most 4 ns (stretch) | extracted array |  | 5.502 |  |  |  |
| retention_40us | at most 0 (stretch) | schematic slice |  |  | 0 |  |  |
| clear | at most 100 mV | extracted array | 7.67 | 11.87 | 29.11 | 11.65 | 40.16 |
| cold_mismatch_read | at most 0 | schematic slice |  | 0 |  | 0 |  |
| aged_reference | at most 0 | schematic slice |  |  | 0 |  |  |
| wbl_release | at least 0.5 ns | extracted array | 0.9681 | 1.736 | 0.6399 | 1.516 | 1.202 |
| slice_read_window | at least 0 ns | extracted array | 0.0378 | 0.1094 | 0.0355 | 0.0278 | 0.0743 |
| slice_clear_window | at least 0 ns | extracted array | 0.1181 | 0.2392 | 0.1025 | 0.2363 | 0.1579 |
| slice_write_window | at least 0 ns | extracted array | 0.1793 | 0.2129 | 0.0907 | 0.2315 | 0.13 |
| wake_rewrite | at least 0 ns | extracted array | 2.905 | 0.6737 | 3.619 | 1.135 | 2.487 |
| clear_ss | at most 100 mV | extracted array |  | 11.87 |  |  |  |
| after_fallback | at most 0 | extracted array |  | 0 |  |  |  |
| model_traffic_retention | at most 20 % | model, schematic cell and slice, extracted macro | 0.8621 |  | 0.5804 |  | 4.189 |
| model_traffic_retention_low_supply | at most 20 % | model, schematic cell and slice, extracted macro |  |  | 3.968 |  |  |
| trim_range | at least 8 and at most 127 | model, schematic cell and slice, extracted macro | 62.79 |  | 65.81 |  | 49.04 |
| trim_range_low_supply | at least 8 and at most 127 | model, schematic cell and slice, extracted macro |  |  | 21.95 |  |  |
| rbl_cap | at most 30 fF | extracted array | 22.82 | 23.16 | 24.22 |  |  |

Figures from the .ci/run of commit e1848d1 on a clean clone (signoff 1.6c). An empty cell is a corner where the row was not run or gave no value. model_retention, model_traffic_retention and trim_range are judged at 85 C, the rows ending in low_supply at 85 C and 1.62 V, and p_standby at 27 C.

doc/results_table.py generates the table from the values.csv files that the run leaves under build/signoff/. The same run printed the following figures beside the rows.

| Figure | Bench | Value |
|---|---|---|
| Bits read correctly at ss, -40 C and 85 C | access | all 112 at each temperature |
| Clock to Q at ss, -40 C and 85 C | access | 5.50 ns and 5.20 ns |
| Smallest latch input (node_split_mv) | split | 136.1 mV at fs, 326.0 mV at ss |
| Goal sense_margin_mv (bl_split less four offset sigmas) | split, offset | 119.6 mV |
| Smallest latch input of the cold-mismatch reads | cold_read | 123.0 mV at ss, 400.9 mV at sf |
| Smallest split of the quiet and aged-reference reads | retention | 447.5 mV and 414.2 mV at ff |
| Shortest windows of the macro and of the slice, RWL to SAE | march | 0.642 and 0.606 ns at ff, 1.439 and 1.330 ns at ss |
| Shortest writing time after the clear, macro and slice | march | 1.073 and 0.982 ns at ff, 2.499 and 2.286 ns at ss |
| Time left by the cycle flag's clear before the next edge after a fallback cycle | fallback | 6.22 ns at ss |
| Quiet retention at 85 C, transistors and model | model | 10.16 and 9.83 ms at tt, 11.61 and 11.13 ms at ff |
| Retention at 85 C under back-to-back writes | model | 4.02 ms at tt, 4.21 ms at ff, 1.41 ms at ff and 1.62 V, 3.14 ms at fs |
| Trimmed refresh interval of a typical part | model | 1,088 us |
| Standby power at tt, 27 C | model | 1.67 uW |

The planted faults clear_from_pulse_start (the row clear_ss), sleep_clock_gate_enabled (p_standby), trim_halving_off_by_one (trim_bench) and missing_rbl_via (the array's LVS) were all caught. Both signoff/fendram.toml and signoff/fendram_array.toml ended SIGNOFF PASS, because every open item in signoff/pending is the project's own and no row of the locked limits fails. The run took 39 minutes with 7 runs at once and 234 CPU-minutes, against the 200 that CI may take. p_active is met by 0.1 uW, and t_access_4ns, a stretch row, is missed. The .ci/run of commit 08b609c, which changed only the trim testbench's retention table and documents, gave the same figures in every cell of the table and took 38 minutes and 224 CPU-minutes.

## Running it

The project needs these tools:

- `signoff`, the sign-off command, which is not part of this repository
- ngspice, Magic and netgen
- Icarus Verilog 12 or later (iverilog and vvp)
- Yosys, OpenROAD with its stock flow (ORFS), and KLayout
- Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest and gdstk)
- GNU make, and the SKY130 kit under $PDK_ROOT

`signoff run` judges every row of the locked limits over the corners, and its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main job, which writes the checkerboard to all 16 words of the whole macro at the typical corner, reads each word back by REF, and then does the same with the inverse:

```
make march
```

It installs the Python packages, writes the stimulus and draws the array before it simulates. Its figures are left under build/signoff/.

Run the tests:

```
.ci/run
```

It installs make, rsync, Magic, netgen and Icarus Verilog with apt-get where they are missing and the Python packages with pip, checks that the other tools are there, and then runs `make test`, which is pytest followed by `signoff run` on each configuration in signoff/ and a listing of the open items. Once the tools are in place, you can run `make test` by itself. It runs as many simulations at once as there are cores, but no more than one for every 3 GB of available memory, which is about what a whole-macro run holds. You can set the number yourself, for example with `make test JOBS=2`.

.ci/run prints the wall-clock time of every bench run, and then the CPU time of every bench run, of every bench and of the whole run, which must stay under 200 CPU-minutes so that CI fits a machine with 2 cores. The CPU times come from .ci/cputime.py, which reads every process under `make test` from /proc once a second and files it under its run folder in build/signoff/. It misses up to one second of every process, and all of a process that ends within a second, so the report also gives the CPU time that bash's `times` counts for `make test` and its children. The sampler's record is left in build/cputime.jsonl.

These commands run the parts that the tests leave out or that you may want alone.

| Command | Runs | CPU time |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and capacitance ranges, which CI leaves out (doc/crossings.md) | about 31 CPU-minutes, 25 minutes with two simulations at a time |
| `signoff sim signoff/fendram.toml model --corner tt,ff,fs` | the retention model's bench at the corners of its rows, at 85 C and at 1.62 V | about 14 CPU-minutes |
| `make trim` | the trim controller's Icarus testbench | about 2 CPU-minutes |
| `make flow` | the trim controller through the OpenROAD flow, timed at the slow and fast corners | about 6 CPU-minutes |
| `make layout` | the array's GDS under build/gds/ and its picture doc/fendram_array.png, which `make march` and `make test` draw first | |

signoff/fendram_array.toml runs Magic's DRC, netgen's LVS against ip/fendram_array.spice and the capacitance extraction on the drawn array, and signoff/fendram.toml simulates the extracted array inside every whole-macro bench. doc/array.md describes the layout.

## Trim controller

The production trim (rtl/fendram_trim.sv, with its host mux rtl/fendram_host_mux.sv) sits between the host's logic and the macro. The datasheet gives its ports, its procedure and how to use the code that it stores. Two parameters set its range.

| Parameter | Value | Meaning |
|---|---|---|
| CODE_BITS | 7 | width of the code (0 to 127) |
| STEP_CYCLES | 3200 | cycles in one step of the wait, 64 us at 50 MHz, so the top code waits 8.13 ms |

The reset rst_n takes effect at once and must be released in step with clk, and a start pulse is ignored while busy is high. The controller stores half the longest passing code with valid set. A part that passes the top code stores 63 with saturated set, because it may hold only just over 8.13 ms. The trim runs at 1.62 V and 85 C, where retention under traffic is shortest. The step comes from the model's retention under back-to-back writes there, 1.41 ms for an ff part and 3.14 ms for an fs part, and 4.21 ms for an ff part at 1.98 V, the longest (the model bench in the CI run of commit e1848d1), which fall 22, 49 and 66 steps up the range.

tb/fendram_trim_tb.sv runs the controller in Icarus against tb/fendram_macro_model.sv, a behavioural macro whose cells take the model's quiet retention and its retention under traffic, which apply while writes hold the cell's write bitline low. The cases whose codes fall where the model's figures put them run at the production step, and the searches that reach the top code, restart after a reset, carry host writes or hold one weak cell run at a step of 100 cycles. tb/run_trim_bench.py compiles and runs the testbench in the folder that signoff gives it, prints each case as it ends, and then prints the failures, cases and cycles.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | ports, operation, timing, power, retention, the production trim and the circuit |
| doc/array.md | the array's layout |
| doc/crossings.md | the corner crossings and their results |
| doc/design_review.rst | the design review's findings and how each was met |
| doc/notes/ | one note for each design failure met, with its cause and fix |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the blocks as SPICE subcircuits |
| benches/ | ngspice decks, the stimulus generator and the measurements of the whole-macro benches |
| sizing/ | the device sweeps and the tables they generate |
| signoff/ | the sign-off configuration, the copy of the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings, and the scripts that write their decks and tables |
| layout/ | the script that draws the array |
| model/ | the retention model, its block runs and its bench |
| rtl/ | the production trim controller and its host mux |
| tb/ | the trim controller's Icarus testbench, the behavioural macro it runs against, and its script |
| flow/ | the trim controller's OpenROAD configuration and flow script |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design notes and the scripts of the results table and the plots |
