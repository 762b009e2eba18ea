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
| march_tt | exactly 512 | extracted array and kit cells | 512 |  |  |  |  |
| march | exactly 512 | extracted array and kit cells | 512 | 512 | 512 | 512 | 512 |
| t_access | at most 6 ns | extracted array and kit cells |  | 3.391 |  |  |  |
| retention_10us | at most 0 | schematic slice |  |  | 0 |  |  |
| retention_bits | at least 32 | schematic slice |  |  | 32 |  |  |
| bl_split | at least 20 mV | extracted array and kit cells | 428.6 | 368 | 457.6 | 546.8 | 193.8 |
| sa_offset_sigma | at most 10 mV (stretch) | schematic sense pair | 7.035 | 6.927 | 6.851 | 6.704 | 6.688 |
| t_wake | at most 40 ns | extracted array and kit cells | 27.84 | 29.02 | 27.37 | 28.39 | 28.68 |
| p_active | at most 0.6 mW | extracted array and kit cells | 0.6545 |  |  |  |  |
| p_standby | at most 10 uW | model, schematic cell and slice, extracted macro | 1.371 |  |  |  |  |
| model_retention | at most 20 % | model, schematic cell and slice, extracted macro | 3.571 |  | 2.905 |  |  |
| trim_bench | at most 0 | Icarus, behavioural macro | 0 |  |  |  |  |
| trim_period | at most 20 ns | OpenROAD flow | 20 |  |  |  |  |
| trim_derate | at least 5 % | OpenROAD flow | 5 |  |  |  |  |
| trim_setup_slack | at least 0 ns | OpenROAD flow | 6.636 |  |  |  |  |
| trim_hold_slack | at least 0 ns | OpenROAD flow | 0.2247 |  |  |  |  |
| trim_route | at most 0 | OpenROAD flow | 0 |  |  |  |  |
| t_access_4ns | at most 4 ns (stretch) | extracted array and kit cells |  | 3.391 |  |  |  |
| retention_40us | at most 0 (stretch) | schematic slice |  |  | 0 |  |  |
| clear | at most 100 mV | extracted array and kit cells | 35.33 | 31.28 | 12.44 | 28.74 | 37.59 |
| cold_mismatch_read | at most 0 | schematic slice |  | 0 |  | 0 |  |
| aged_reference | at most 0 | schematic slice |  |  | 0 |  |  |
| wbl_release | at least 0.5 ns | extracted array and kit cells | 1.026 | 1.877 | 0.7045 | 1.712 | 1.275 |
| slice_read_window | at least 0 ns | extracted array and kit cells | 0.0867 | 0.112 | 0.056 | 0.0936 | 0.1072 |
| slice_clear_window | at least 0 ns | extracted array and kit cells | 0.1552 | 0.1806 | 0.1377 | 0.1853 | 0.1788 |
| slice_write_window | at least 0 ns | extracted array and kit cells | 0.1183 | 0.1905 | 0.1197 | 0.3121 | 0.2583 |
| wake_rewrite | at least 0 ns | extracted array and kit cells | 2.434 | 0.1523 | 3.287 | 0.4694 | 1.635 |
| clear_ss | at most 100 mV | extracted array and kit cells |  | 31.28 |  |  |  |
| after_fallback | at most 0 | extracted array and kit cells |  | 0 |  |  |  |
| fallback_flag_free | at least 1.5 ns | extracted array and kit cells | 10.2 | 4.614 | 12.69 |  | 8.282 |
| fallback_chain_free | at least 1.5 ns | extracted array and kit cells | 10.34 | 4.905 | 12.84 |  | 8.499 |
| model_retention_fs | at most 20 % | model, schematic cell and slice, extracted macro |  |  |  |  | 3.365 |
| model_traffic_retention | at most 20 % | model, schematic cell and slice, extracted macro | 0.527 |  | 1.58 |  | 0.6235 |
| model_traffic_retention_low_supply | at most 20 % | model, schematic cell and slice, extracted macro |  |  | 0.307 |  |  |
| trim_range | at least 8 and at most 127 | model, schematic cell and slice, extracted macro | 63.95 |  | 63.12 |  | 52.64 |
| trim_range_low_supply | at least 8 and at most 127 | model, schematic cell and slice, extracted macro |  |  | 21.21 |  |  |
| rbl_cap | at most 30 fF | extracted array | 22.82 | 23.16 | 24.22 |  |  |

Figures from the .ci/run of commit 0e4130a on a clean clone (signoff 1.6c). An empty cell is a corner where the row was not run or gave no value. model_retention, model_traffic_retention and trim_range are judged at 85 C, the rows ending in low_supply at 85 C and 1.62 V, and p_standby at 27 C. The fallback rows leave out sf, where the first cycle after power-up ends through the replica.

doc/results_table.py generates the table from the values.csv files that the run leaves under build/signoff/. The same run printed the following figures beside the rows.

| Figure | Bench | Value |
|---|---|---|
| Bits read correctly at ss, -40 C and 85 C | access | all 112 at each temperature |
| Clock to Q at ss, -40 C and 85 C | access | 3.39 ns and 3.19 ns |
| Smallest latch input (node_split_mv) | split | 199.5 mV at fs, 377.6 mV at ss |
| Goal sense_margin_mv (bl_split less four offset sigmas) | split, offset | 165.6 mV |
| Smallest split of the cold-mismatch reads | cold_read | 85.0 mV at ss, 377.5 mV at sf |
| Smallest split of the quiet and aged-reference reads | retention | 405.4 mV and 366.2 mV at ff |
| Shortest windows of the macro and of the slice, RWL to SAE | march | 0.532 and 0.476 ns at ff, 1.422 and 1.310 ns at ss |
| Shortest writing time after the clear, macro and slice | march | 1.462 and 1.342 ns at ff, 3.717 and 3.526 ns at ss |
| Time left by the cycle flag's clear and by the fallback delay before the next edge after a fallback cycle | fallback | 4.61 ns and 4.90 ns at ss |
| Quiet retention at 85 C, transistors and model | model | 11.95 and 11.53 ms at tt, 12.83 and 12.46 ms at ff, 6.17 and 5.96 ms at fs |
| Retention at 85 C under back-to-back writes | model | 4.09 ms at tt, 4.04 ms at ff, 1.36 ms at ff and 1.62 V, 3.37 ms at fs |
| Trimmed refresh interval of a typical part | model | 1,088 us |
| Standby power at tt, 27 C | model | 1.37 uW |

The planted faults clear_from_pulse_start (the row clear_ss), sleep_clock_gate_enabled (p_standby), trim_halving_off_by_one (trim_bench) and missing_rbl_via (the array's LVS) were all caught. signoff/fendram.toml ended SIGNOFF OPEN, because p_active, a row of the locked limits, misses 0.6 mW by 54 uW and stands in signoff/pending, and signoff/fendram_array.toml ended SIGNOFF PASS. The run took 63 minutes with 5 runs at once and 270 CPU-minutes, against the 200 that CI may take, of which the march at five corners took 118.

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
| `signoff sim signoff/fendram.toml model --corner tt,ff,fs` | the retention model's bench at the corners of its rows, at 85 C and at 1.62 V | about 18 CPU-minutes |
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

The reset rst_n takes effect at once and must be released in step with clk, and a start pulse is ignored while busy is high. The controller stores half the longest passing code with valid set. A part that passes the top code stores 63 with saturated set, because it may hold only just over 8.13 ms. The trim runs at 1.62 V and 85 C, where retention under traffic is shortest. The step comes from the model's retention under back-to-back writes there, 1.36 ms for an ff part and 3.37 ms for an fs part, and 4.09 ms for a tt part at 1.8 V, the longest (the model bench in the CI run of commit 0e4130a), which fall 21, 53 and 64 steps up the range.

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
