# fendram

fendram is a 256-bit gain-cell eDRAM hard macro for SKY130, organised as 16 words of 16 bits. It is the scratchpad of a duty-cycled microcontroller: it sleeps with its clock gated, is refreshed only as often as its trimmed retention needs, and reads in one 50 MHz cycle. Every block is a hand-written ngspice netlist on the kit's sky130_fd_pr devices and sky130_fd_sc_hd cells, for 1.62 V to 1.98 V and -40 C to 85 C.

Each bit is a 2T gain cell. A long-channel write device (nfet_01v8, 0.42/1 um) stores charge on the gate of a read device (nfet_01v8, 0.84/0.3 um), and a read pulls the read word line RWL low. The storage node also has an 11 fF MIM capacitor to VSS and a 2.6 fF MIM capacitor to RWLB, the complement of RWL, which lifts a stored 1 by about 0.17 VDD while its row is read. Without that boost a written 1 (0.71 V at ss, 1.62 V, -40 C) would sit at the read device's threshold (0.67 V). doc/notes/cell-read-boost.md has the figures.

Sensing is differential against a reference from dummy cells. The array is open-bitline, with two halves of 8 data rows and 1 dummy row above and below a row of 16 latch sense amplifiers. A read of one half also reads the far half's dummy row, which holds 1 in even columns and 0 in odd ones, and the far half's read bitlines are shorted in adjacent pairs, so each column sees a reference midway between a 1 and a 0. The dummy rows are rewritten with every write and refresh. A replica bitline, discharged by ordinary cells that are rewritten in every cycle, fires sense enable through a delay chain whose tap the TRIM pins select. The replica row has the decode gate, word-line drivers and load of a data row, so it falls with the data rows at every corner.

doc/datasheet.md is the user guide: ports, cycle, timing, power, retention, the power-up and wake sequences and the production trim.

## Block diagram

```
              CLK EN WE REF A[3:0] D[15:0] SLEEP        TRIM[2:0]
                          |                                |
                 +-----------------+     SAE      +------------------+
                 | fendram_control |<-------------| fendram_replica  |
                 | registers,      |------------->| replica bitline, |
                 | clock gate,     |  RRDEN, ACT, | trip, trim chain |
                 | cycle phases    |  PW, AWAKE   +------------------+
                 +-----------------+
                   |  phases, address, write data W[15:0]
   +---------------+----------------------------------------------+
   |                                                              |
+-----------------+   +-----------------------------+   +-------------------+
| fendram_decoder |-->| fendram_array (top half)    |<--| fendram_bitline   |
| top             |   | 8 data rows + dummy row     |   | precharge, pairs, |
+-----------------+   +-----------------------------+   | WBL drivers       |
                                  | RBL[15:0]           +-------------------+
                      +-----------------------------+
                      | fendram_sense: 16 latches,  |--> Q[15:0]
                      | output latches              |
                      +-----------------------------+
                                  | RBL[15:0]
+-----------------+   +-----------------------------+   +-------------------+
| fendram_decoder |-->| fendram_array (bottom half) |<--| fendram_bitline   |
| bottom          |   | 8 data rows + dummy row     |   | bottom            |
+-----------------+   +-----------------------------+   +-------------------+
```

| Block (ip/) | Contents |
|---|---|
| fendram_array | fendram_cell, and 9 rows by 16 columns built from fendram_array_pair; drawn by layout/fendram_array.py (doc/array.md) |
| fendram_bitline | RBL precharge, pair switches, WBL drivers built from fendram_bitline_pair |
| fendram_sense | 16 latch sense amplifiers with transmission-gate isolation and set-reset output latches, built from fendram_sense_pair |
| fendram_replica | replica row, bitline and cells, trip inverter, trim chain, fallback delay, wake rewrite, SAE, ISO and ISO_N drivers |
| fendram_decoder | 3-to-8 row decode with the read, boost and write word-line drivers of one half |
| fendram_control | input registers, SLEEP clock gate, cycle flag, read enables, pulse chain, clear timing, write-data select |
| fendram_wires | the floorplan's estimated wire loads outside the drawn array, as capacitors, until the other blocks are drawn |
| fendram | the top level |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock. Inputs are captured on the rising edge. |
| EN | input | 1 starts an operation in this cycle. |
| WE | input | 1 writes D to word A, 0 reads word A. |
| REF | input | 1 reads word A and writes it back in the same cycle. It overrides WE. |
| A[3:0] | input | Word address. A[3] selects the bottom half. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data, held until the next read. |
| SLEEP | input | 1 gates the internal clock at the next low phase. Release is taken at a low phase too, and rewrites the replica cells, so SLEEP must fall at least 6 ns before the rising edge of the first operation. |
| TRIM[2:0] | input | Static tap of the sense-enable delay chain. The benches use 011. |
| VDD, VSS | supply | 1.62 V to 1.98 V. |

## Cycle

A rising clock edge with EN high sets the cycle flag ACT. The data half's pair switches open, and the precharge ends one delay cell after they have opened, so it absorbs their gate charge. For a read or a refresh the read enable of the addressed half and that of the far half's dummy row then rise, the addressed row's RWL and the far dummy RWL fall, and the replica's RWL falls in every cycle. The replica bitline trips its inverter, and after the trim delay SAE and ISO rise and ISO_N falls, the RWLs return to VDD and the latches resolve. The output set-reset latch takes Q from the reference-side node as soon as its latch has resolved, and holds it until the next read. The read enables are cleared with ACT itself, so they cannot rise again when SAE falls. The sense amplifiers, their enables and the bitline precharge move only in reads and refreshes, and in a write the same tap times only the write pulse. The replica cells are rewritten when SLEEP falls, and a replica that holds no charge at power-up ends the cycle through a fallback delay from ACT instead.

A chain of delay cells from SAE then times the write pulse, which is the same for a write and a refresh. At its start every WBL of both halves is driven low, and the clear ends three delay cells (1.9 ns at ss, -40 C) after the far dummy WWL has risen, so that every 1 is written from 0 V for the same time. CLR moves only in write and refresh cycles. The WBLs then carry the data (D, or Q for a refresh) in the addressed half and the dummy pattern in the far half, while the addressed row's WWL and the far dummy row's WWL are high. The replica cells are rewritten by the same pulse. At the end of the pulse ACT is cleared, and the precharge, the WBL park at VDD and the sense-node precharge follow.

## Production trim

The trim controller fendram_trim (rtl/fendram_trim.sv) measures the part's retention once at 85 C and stores the refresh code for the host's timer. Its host mux (rtl/fendram_host_mux.sv) passes the host's memory operations to the macro while the trim is idle and gives the ports to the trim while busy is high. A one-cycle pulse on start begins a trim, which ends with valid or fail set and busy low.

A trial at code c runs eight passes. Each pass writes a checkerboard (or its inverse) to all 16 words, then writes 0x0000 to the sacrificial word of one half in every cycle for c steps. That half is then read against the far dummy row, which the traffic kept fresh, and the other half is read against a dummy row as old as its data. Both sacrificial words are refreshed by REF, which rewrites both dummy rows, and their Q is checked too. The other 14 words are then read against fresh dummy rows. The passes cover both halves, both patterns and both sacrificial pairs (words 0 and 8, then 7 and 15), so every cell is read as a 1 and as a 0 against a fresh and an aged reference. A trial passes when every read matches.

The controller searches the codes bit by bit from the top for the longest passing code. It stores half of that code with valid set, or 127 when code 127 passes. A longest passing code below 2 sets fail instead and leaves the code at 0. A reset returns the controller to idle with valid, fail and code cleared, and the next start runs the whole search again.

| Parameter | Value | Meaning |
|---|---|---|
| CODE_BITS | 7 | width of the code (0 to 127) |
| STEP_CYCLES | 3200 | cycles in one step of the wait, 64 us at 50 MHz, so code 127 waits 8.13 ms |

The step and the code width come from the retention model. Under back-to-back writes of 0x0000 at 85 C it gives a retention of 4.47 ms at tt and 5.27 ms at ff (signoff sim of the model bench on commit 1bee515), which fall at codes 69 and 82, with more than 8 steps below the ff part's retention and room above both.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock, the macro's CLK |
| rst_n | input | 1 | active-low reset, taken at once and released in step with clk |
| start | input | 1 | a one-cycle pulse starts a trim, ignored while busy |
| busy | output | 1 | high while a trim runs |
| valid | output | 1 | a trim ended with a stored code |
| fail | output | 1 | a trim ended because the longest passing code was below 2 |
| code | output | CODE_BITS | half the longest passing code, or 127 when every code passes |
| host_en, host_we, host_ref | input | 1 each | the host's memory operation |
| host_a | input | 4 | the host's word address |
| host_d | input | 16 | the host's write data |
| host_q | output | 16 | the macro's Q, passed through |
| mem_en, mem_we, mem_ref | output | 1 each | to the macro's EN, WE and REF |
| mem_a | output | 4 | to the macro's A[3:0] |
| mem_d | output | 16 | to the macro's D |
| mem_q | input | 16 | from the macro's Q |

### Trim testbench

tb/fendram_trim_tb.sv runs the controller in Icarus against tb/fendram_macro_model.sv, a behavioural macro with 16 by 16 data cells and a dummy row in each half. Each cell has its own retention for a stored 1 and a stored 0, and a read after a longer time since the last write or refresh returns the wrong bit. A dummy cell past its retention spoils the reference of the column pair that it serves. Until the retention model prints its figures, the model takes those of finding 19 of the fendram plan review: at ff a 0 lasts 150 us and a 1 1.8 ms, and at tt a 0 lasts 1.7 ms.

Each case computes its expected code, valid and fail from its shortest cell retention and the step. A case whose retention lies within 64 cycles above a code's wait is ambiguous and counts as failed. The cases that show where the retention figures fall run at the production step of 800 cycles. The searches that pass code 127, restart after a reset or carry host traffic run at a step of 100 cycles, because at 800 cycles the all-passing search alone would take 4.9 million cycles. A case that fails stays in the testbench and is counted.

| Case | Step | Shortest retention | Code | valid | fail |
|---|---|---|---|---|---|
| reset_outputs_known | 800 | | 0 | 0 | 0 |
| host_idle_passthrough | 800 | | | | |
| ff_table | 800 | 150 us | 4 | 1 | 0 |
| tt_table | 800 | 1700 us | 53 | 1 | 0 |
| just_under_10_steps | 800 | 159 us | 4 | 1 | 0 |
| just_over_10_steps | 800 | 162 us | 5 | 1 | 0 |
| just_under_20_steps | 800 | 319 us | 9 | 1 | 0 |
| just_under_2_steps | 800 | 31 us | 0 | 0 | 1 |
| just_over_2_steps | 800 | 34 us | 1 | 1 | 0 |
| none_passing | 800 | 0.2 us | 0 | 0 | 1 |
| weak_0_row_0 | 800 | 90 us | 2 | 1 | 0 |
| weak_1_row_7 | 800 | 90 us | 2 | 1 | 0 |
| weak_dummy_1 | 800 | 90 us | 2 | 1 | 0 |
| weak_1_even_column | 800 | 90 us | 2 | 1 | 0 |
| all_passing | 100 | 5000 us | 127 | 1 | 0 |
| reset_during_wait | 100 | 75.5 us | 18 | 1 | 0 |
| host_writes_during_trim | 100 | 21.5 us | 5 | 1 | 0 |

The reset case fails on any unknown output at any clock edge during and after reset. The weak-cell cases place one cell with 90 us in an ff part. reset_during_wait asserts reset in the first wait of code 48, after code 32 has passed, and then runs a whole search. host_writes_during_trim drives a host write to word 3 in every cycle of the trim. Every case passed in `signoff sim signoff/fendram.toml trim_bench` on commit a39672f, over 5,546,312 cycles in 34.2 s of vvp CPU time. The planted fault tests/faults/trim_halving_off_by_one.patch, which rounds the halved code up, failed 8 of the 17 cases.

Run the testbench, which needs Icarus Verilog 12 or later (iverilog and vvp):

```
make trim
```

tb/run_trim_bench.py compiles and runs it in the folder that signoff gives it, prints each case as it ends, and prints failures, cases and cycles.

## Results

The table holds every row of the locked limits, the project's own rows (clear, cold_mismatch_read and aged_reference) and the array's row rbl_cap, with the figure at each corner where it was run. The Netlist column says what the row's bench simulates. Every whole-macro bench simulates the drawn array's extracted netlist with the other blocks as schematics and their estimated wire loads, the slice benches simulate the schematic column pair, and the offset bench one schematic sense pair.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| march_tt | exactly 512 | extracted array | 512 |  |  |  |  |
| march | exactly 512 | extracted array | 512 | 512 | 512 | 512 | 512 |
| t_access | at most 6 ns | extracted array |  | 5.411 |  |  |  |
| retention_10us | at most 0 | schematic slice |  |  | 0 |  |  |
| retention_bits | at least 32 | schematic slice |  |  | 32 |  |  |
| bl_split | at least 20 mV | extracted array | 392 | 295 | 443.3 | 504.5 | 147.2 |
| sa_offset_sigma | at most 10 mV (stretch) | schematic sense pair | 6.936 | 6.842 | 6.851 | 6.704 | 6.774 |
| t_wake | at most 40 ns | extracted array | 22.68 | 24.81 | 21.9 | 23.74 | 23.81 |
| p_active | at most 0.6 mW | extracted array | 0.5842 |  |  |  |  |
| p_standby | at most 10 uW | model, schematic cell and slice, extracted macro | 1.481 |  |  |  |  |
| model_retention | at most 20 % | model, schematic cell and slice, extracted macro | 7.108 |  | 11.61 |  |  |
| trim_bench | at most 0 | Icarus, behavioural macro | 0 |  |  |  |  |
| trim_period | at most 20 ns | OpenROAD flow | 20 |  |  |  |  |
| trim_derate | at least 5 % | OpenROAD flow | 5 |  |  |  |  |
| trim_setup_slack | at least 0 ns | OpenROAD flow | 6.648 |  |  |  |  |
| trim_hold_slack | at least 0 ns | OpenROAD flow | 0.2239 |  |  |  |  |
| trim_route | at most 0 | OpenROAD flow | 0 |  |  |  |  |
| t_access_4ns | at most 4 ns (stretch) | extracted array |  | 5.411 |  |  |  |
| retention_40us | at most 0 (stretch) | schematic slice |  |  | 0 |  |  |
| clear | at most 100 mV | extracted array | 23.89 | 20.28 | 28.31 | -2.24 | 36.29 |
| cold_mismatch_read | at most 0 | schematic slice |  | 0 |  | 0 |  |
| aged_reference | at most 0 | schematic slice |  |  | 0 |  |  |
| rbl_cap | at most 30 fF | extracted array | 22.82 | 23.16 | 24.22 |  |  |

Figures from the .ci/run of commit 0005052 on a clean clone (signoff 1.6c). An empty cell is a corner where the row was not run or gave no value. model_retention is judged at 85 C, and p_standby at 27 C.

The same run read the access bench's 112 bits correctly at ss at both temperatures (t_access 5.41 ns at -40 C and 5.10 ns at 85 C). The split bench printed a smallest latch input (node_split_mv) of 149.6 mV at fs and 282.4 mV at ss, and the goal sense_margin_mv (bl_split less four offset sigmas) was 119.5 mV. The cold-mismatch row's smallest latch input was 34.3 mV at ss and 210.4 mV at sf, and the aged-reference reads kept a smallest split of 542.7 mV at ff. The model bench's transient put the quiet retention at 85 C at 11.3 ms at tt and 15.1 ms at ff, against the model's 10.5 ms and 13.4 ms, and the model gave 4.47 ms and 5.27 ms under back-to-back writes, a trimmed interval of 2,176 us and a standby power of 1.48 uW at tt, 27 C. The planted faults clear_from_pulse_start (the clear row), sleep_clock_gate_enabled (p_standby), trim_halving_off_by_one (trim_bench) and missing_rbl_via (the array's LVS) were all caught. Both signoff/fendram.toml and signoff/fendram_array.toml ended SIGNOFF PASS, since every open item in signoff/pending is the project's own and no row of the locked limits fails. The run took 86 minutes with 7 runs at once and 480 CPU-minutes, against the 200 that CI may take. The .ci/run of commit 8d22d5a, which changed only documents, gave the same figures in every cell of the table and took 78 minutes and 452 CPU-minutes.

The table is generated by doc/results_table.py from the run's values.csv files.

## Running it

The project needs ngspice, Magic and netgen, Icarus Verilog, Yosys, OpenROAD with its stock flow (ORFS) and KLayout, Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest and gdstk), GNU make, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. `signoff run` judges every row of the locked limits over the corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Run the main job over the whole macro at the typical corner. It writes the checkerboard to all 16 words and reads each back by REF, then does the same with the inverse:

```
make march
```

Run the tests, which are pytest and then `signoff run` on each configuration in signoff/, and print the open items:

```
make test
```

`make test` runs as many simulations at once as there are cores, but no more than one for every 3 GB of available memory, which is about what a whole-macro run holds. You can set the number yourself, for example with `make test JOBS=2`.

Run each block's shortest bench at the crossings of the supply, temperature and capacitance ranges, which CI leaves out (about 31 CPU-minutes, and 25 minutes with the default two simulations at a time):

```
make crossings
```

doc/crossings.md describes the crossings and holds their results.

Run the retention model's bench at the corners of its rows, the trim controller's Icarus testbench, and its OpenROAD flow (about 14, 2 and 6 CPU-minutes):

```
signoff sim signoff/fendram.toml model --corner tt,ff --at temp=27,85
make trim
make flow
```

Draw the array, which `make test` and `make march` do first:

```
make layout
```

It writes the GDS under build/gds/ and the picture doc/fendram_array.png. signoff/fendram_array.toml runs Magic's DRC, netgen's LVS against ip/fendram_array.spice and the capacitance extraction on it, and signoff/fendram.toml simulates the extracted array inside every whole-macro bench. doc/array.md describes the layout.

`.ci/run` installs what the project uses and runs `make test`. It prints the wall-clock time of every bench run, followed by the CPU time of every bench run, of every bench and of the whole run, which must stay under 200 CPU-minutes so that CI fits a machine with 2 cores. The CPU times come from .ci/cputime.py, which reads every process under `make test` from /proc once a second and files it under its run folder in build/signoff/. It misses up to one second of every process, and all of a process that ends within a second, so the report also gives the CPU time that bash's `times` counts for `make test` and all its children. The sampler's record is left in build/cputime.jsonl.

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
| doc/ | the datasheet, the design review, the design notes and the script of the datasheet's plots |
