# fendram datasheet

fendram is a 256-bit embedded DRAM macro for SKY130, organised as 16 words of 16 bits. It serves as the scratchpad of a duty-cycled microcontroller. It runs at 50 MHz from a single 1.62 V to 1.98 V supply over -40 C to 85 C, reads in one cycle, sleeps with its clock gated, and keeps its data between refreshes for an interval that a production trim measures on each part.

Each bit is a two-transistor gain cell with a storage capacitor. The charge leaks away over milliseconds, so your system must refresh every word within the interval that the trim stores. A refresh is one REF cycle per word.

Every figure below names the run that made it and says whether it comes from the transistor-level schematic, the extracted layout of the array, or the retention model. The kit's standard cells that remain in the periphery (the delay cells of the write pulse, the clear and the wake rewrite, and the WEN, CLR and word-line pulse drivers) are simulated in every run from the kit's own layouts, extracted with their junction areas and wiring. The read and retention plots are drawn by doc/plots.py from that run's results, and the layout picture by layout/fendram_array.py.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock. Every input is captured on the rising edge. |
| EN | input | 1 starts an operation in this cycle. |
| WE | input | 1 writes D to word A, 0 reads word A. |
| REF | input | 1 reads word A and writes it back in the same cycle. REF overrides WE. |
| A[3:0] | input | Word address. Words 0 to 7 are in the top half and 8 to 15 in the bottom half. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data. Q changes only in a read or a refresh and holds until the next one. |
| SLEEP | input | 1 stops the internal clock at the next low phase and ignores every other input but CLK. |
| TRIM[2:0] | input | Static tap of the sense-enable delay. Tie it to 011. |
| VDD, VSS | supply | 1.62 V to 1.98 V. Keep VDD steady from the write of a word until it is read or refreshed. |

## Operation

Each operation takes one clock cycle. You set EN, WE, REF, A and D before the rising edge of CLK, and the macro captures them on that edge.

| EN | REF | WE | SLEEP | Operation |
|---|---|---|---|---|
| 0 | x | x | 0 | No operation. Q holds. |
| 1 | 0 | 0 | 0 | Read word A. Q takes the word in the same cycle. |
| 1 | 0 | 1 | 0 | Write D to word A. Q holds. |
| 1 | 1 | x | 0 | Refresh word A. Q takes the word and the word is written back. |
| x | x | x | 1 | Sleep. The clock is gated and Q holds. |

A refresh with WE high is a refresh, because REF overrides WE. D is ignored in a refresh.

Keep VDD steady from the write of a word until that word is read or refreshed. A stored level depends on the supply at which it was written, and the reference rows are rewritten at the supply of the next write or refresh, so a move of VDD within its range between a write and a read can make the word read wrong. For example, a word written at 1.62 V and read after VDD has risen to 1.98 V can read wrong at the slow corner and -40 C. After VDD moves, write every word again before you read it.

SLEEP is taken at a low phase of CLK. If you raise SLEEP during the low phase before an edge with EN high, that operation does not start. If you raise it during the high phase of a cycle that has started, the operation finishes and the clock stops at the next low phase. Release SLEEP at least 6 ns before the rising edge of the first operation, because the release rewrites the replica cells that time every read. The benches release SLEEP only while the macro is idle, so SLEEP during an operation has not been simulated.

### Power-up

1. Ramp VDD with SLEEP high and EN low.
2. Start CLK and release SLEEP at least 6 ns before the first edge that you use.
3. Write every word before you read it. The cells power up with no defined data.

Releasing SLEEP rewrites the replica cells that time every read. If you skip step 2, the first cycle after power-up ends through a fallback delay, because the replica cells hold no charge, and a read in that cycle returns no defined data. Make it a write, or release SLEEP first.

The fallback bench powers up with SLEEP low and the replica cells at 0 V, so its first operation, a write, ends through the fallback delay. The cycles after it write the other half, read both words, and rewrite and reread the first, and every bit is correct. At ss, 1.62 V and -40 C the cycle flag is clear 4.61 ns before the next edge and the fallback delay is low 4.90 ns before it, the least at any corner (tt, ss, ff and fs, the CI run of commit 0e4130a). At sf, 1.62 V and -40 C the replica already trips in the first cycle after the ramp, so that cycle does not fall back. Every whole-macro bench starts with this sequence: VDD ramps from 0 V to its corner's value in 4 ns with SLEEP high, EN low and CLK low, and SLEEP falls 10 ns before the first edge. The wake bench starts with the replica cells at 0 V, as after a long sleep.

### Wake

Release SLEEP at a low phase of CLK. The first correct Q comes at most 40 ns after the release at every corner, of which up to one clock period waits for the edge.

| Corner | t_wake (ns) |
|---|---|
| tt, 1.8 V, 27 C | 27.84 |
| ss, 1.62 V, -40 C | 29.02 |
| ff, 1.98 V, 85 C | 27.37 |
| sf, 1.62 V, -40 C | 28.39 |
| fs, 1.62 V, 85 C | 28.68 |

Source: wake bench, extracted array and kit cells, the CI run of commit 0e4130a. The bench starts with the replica cells at 0 V and releases SLEEP at both ends of the rule above. A release just inside 6 ns of an edge makes the first read wait for the following edge, which gives the figures in the table. A release 6.0 ns before the first operation leaves the replica rewrite the least time, and the rewrite then ends 0.15 ns before that edge at ss, -40 C, the least at any corner.

## Timing

| Parameter | Condition | Value | Source |
|---|---|---|---|
| Clock period | every corner | 20 ns | specification |
| Clock to Q | ss, 1.62 V, -40 C | 3.39 ns | access bench, extracted array and kit cells |
| Clock to Q | ss, 1.62 V, 85 C | 3.19 ns | access bench, extracted array and kit cells |
| Bitline split at sense enable, worst pattern | tt, ss, ff, sf, fs | 429, 368, 458, 547, 194 mV | split bench, extracted array and kit cells |
| Latch offset, one sigma | worst corner | 7.03 mV | offset bench, schematic sense pair |

Source: the CI run of commit 0e4130a. The clock-to-Q figure is the largest delay from the 50% point of CLK to the last 50% crossing of any toggling Q bit, with each Q loaded by an inverter and 15 fF of route. Input setup and hold times have not been characterised.

![A read at ss, 1.62 V, -40 C](read_ss_cold.png)

The plot shows a read of a word that holds a 1 in column 0. The read word line of the addressed row falls, the top bitline T_RBL0 is discharged by the cell, the bottom bitline B_RBL0 carries the reference, and Q0 rises as soon as the latch resolves after SAE. It comes from the access bench at ss, 1.62 V and -40 C on the extracted array and kit cells, the CI run of commit 0e4130a.

## Power

| Parameter | Condition | Value | Source |
|---|---|---|---|
| Active power | tt, 1.8 V, 27 C, alternating write and read at 50 MHz, D and every Q bit changing in every operation | 0.654 mW | power bench, extracted array and kit cells |
| Sleep power, clock running | tt, 1.8 V, 27 C | 1.01 uW | model bench, extracted array and kit cells |
| Leakage, clock held | tt, 1.8 V, 27 C | 0.195 uW | model bench, extracted array and kit cells |
| Energy of one refresh cycle | tt, 1.8 V, 27 C | 24.8 pJ | model bench, extracted array and kit cells |
| Standby power with refresh at the trimmed interval | tt, 1.8 V, 27 C | 1.37 uW | model |

Source: the CI run of commit 0e4130a. Active power misses the specification's 0.6 mW by 54 uW, and stays an open item. The power bench starts with the checkerboard in every word, and each write stores the inverse in the top half while each read takes the bottom half. Standby power is the sleep power plus 16 refresh cycles in every trimmed interval. The interval is the one that the trim stores for a typical part from its retention under traffic at 1.62 V and 85 C, where the trim runs (2,261 us, so code 17 and 1,088 us), and you keep it at every temperature. The energy of releasing and raising SLEEP around each burst of refreshes is not included. Standby power at other temperatures has not been computed.

## Retention

A stored 1 loses charge through the junction of its write device, and faster through the write device itself while write traffic holds its write bitline low. A stored 0 rises only until its write device's leakage balances the junction, about 80 mV above VSS at 85 C, and never reaches the read threshold. Retention is therefore set by the 1s. The lowest supply writes the lowest 1, so retention under traffic is shortest at 1.62 V.

| Corner | Supply | Quiet, model | Quiet, transistors | WBLs at 0 V, model | WBLs at 0 V, transistors | WBL duty of traffic | Under traffic, model |
|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 11.53 ms | 11.95 ms | 1.476 ms | 1.469 ms | 0.267 | 4.09 ms |
| ff | 1.98 V | 12.46 ms | 12.83 ms | 1.057 ms | 1.041 ms | 0.193 | 4.04 ms |
| ff | 1.62 V | 5.53 ms | 5.78 ms | 0.488 ms | 0.487 ms | 0.298 | 1.36 ms |
| fs | 1.62 V | 5.96 ms | 6.17 ms | 1.811 ms | 1.800 ms | 0.336 | 3.37 ms |
| tt | 1.62 V | not run | not run | not run | not run | 0.341 | 2.26 ms |

Every figure is at 85 C. Quiet means that every write bitline is parked at VDD. The traffic is back-to-back writes of 0x0000 to one row, and its duty is the share of each cycle for which such writes hold a write bitline of that half low, measured on the whole macro at the corner.

Two figures are checked on transistors. The quiet retention and the retention with every write bitline held at 0 V for the whole wait are each compared with a transient of a two-column slice of the array with its bitline and sense pairs, in which one row is read at each of 14 waits from 0.4 to 1.6 times the model's prediction. The model agrees within 4.3% quiet and within 1.6% with the bitlines at 0 V, against a limit of 20%. The slice's read and write windows at each corner are no longer than the whole macro's, which the march checks at every corner, and the slice at 1.62 V takes the shortest windows of every corner at that supply. The retention under traffic, on which the trim step, the stored interval and the standby power rest, comes from the model alone. It weights the two leakages that those transients check by the measured duty, but no transient holds write traffic at that duty for milliseconds. The production trim measures every part under that traffic, so the stored interval does not rely on the model.

![Retention against temperature](retention_temperature.png)

The curves come from the model, which takes every parameter from block runs of the cell and of the two-column slice at the corner (schematic), and the stars are the transistor-level quiet retention of that slice at 85 C. The dotted curves give the interval at which the model puts the probability that one bit reads wrong at one in a million under write traffic, with the mismatch of the write device, the read device and the sense latch. These curves and the intervals come from the model alone. Source of the plot and the table: model bench, the CI run of commit 0e4130a. The row for tt at 1.62 V comes from the standby part of the same run, which computes only the duty and the retention under traffic there.

## Production trim

The trim runs once per part at 85 C and 1.62 V on the tester, through the controller fendram_trim, which sits between your logic and the macro. A part's retention under write traffic is shortest there, so the interval that it stores holds over the whole supply and temperature range. A part trimmed at 1.98 V would store an interval that it cannot hold at 1.62 V (an ff part holds 4.04 ms under traffic at 1.98 V and 1.36 ms at 1.62 V). While the trim runs, it owns the macro's ports and its busy output is 1. When it ends, busy falls and a host mux gives the ports back to your logic.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's clock |
| rst_n | input | 0 stops any trim and clears valid, fail, saturated and code; the next start runs the whole search again |
| start | input | 1 for one cycle starts a trim |
| busy | output | 1 while the trim runs |
| valid | output | 1 once a trim has stored a code |
| fail | output | 1 once a trim has failed, because the longest passing code is below 2 |
| saturated | output | 1 once a trim has stored a code for a part that passed every code |
| code[6:0] | output | the stored refresh code |
| host_en, host_we, host_ref, host_a[3:0], host_d[15:0] | input | your logic's operation, passed to the macro while the trim is idle |
| host_q[15:0] | output | the macro's Q, passed to your logic |
| mem_en, mem_we, mem_ref, mem_a[3:0], mem_d[15:0] | output | to the macro's EN, WE, REF, A and D |
| mem_q[15:0] | input | from the macro's Q |

The trim searches for the longest interval code that the part survives. A trial at code c proceeds as follows.

1. Write a pattern to all 16 words.
2. Wait c interval steps of 64 us. Throughout the wait, write 0x0000 to a sacrificial word of one half in every cycle, which is the worst write traffic that half's columns can see.
3. Read back the half that saw the traffic, against a reference that the traffic keeps fresh.
4. Read the other half without a refresh, so that its reference is as old as its data.
5. Refresh the sacrificial words with REF, which rewrites both reference rows and keeps a lost bit lost, and read the other 14 words.

The trial passes when every read matches. Each code is tried with both halves taking the traffic, with the pattern and its inverse, and with words 0 and 8 as the sacrificial words and then words 7 and 15, so that every cell is read in both states against a fresh and an aged reference. The controller binary-searches the codes, and stores half the longest passing code with valid set. A part that passes every code stores 63, half the top code, with saturated set, because it may hold only just over the top code. A part whose longest passing code is below 2 sets fail and stores no code, and you must reject it.

Your refresh timer must refresh all 16 words within code times 64 us. The step and the code width are chosen from the model's retention under traffic in the table above, so that every corner's part falls inside the 127 codes with at least 8 steps below the shortest. The shortest, 1.36 ms for an ff part at 1.62 V, is 21 steps and stores code 10, and a typical part at 1.62 V (2.26 ms) stores code 17. The longest, 4.09 ms for a tt part at 1.8 V, is 64 steps, and 4.04 ms for an ff part at 1.98 V is 63. The model bench prints these step counts at each corner (the CI run of commit 0e4130a).

The controller passes its Icarus testbench (no failures in 21 cases). The behavioural macro of that testbench gives every cell a quiet retention and one under traffic, and counts the cycles in which writes hold each column's write bitline low, so the half that takes the traffic, the quiet half and the aged reference row each lose charge at their own rate. A trim that makes too little traffic then stores too long a code and fails the cases for ff, fs and tt parts and those whose retention under traffic is far below their quiet one. Source: `signoff sim signoff/fendram.toml trim_bench` on commit f525737, whose behavioural macro takes the model's figures of the CI run of commit e1848d1, which came from the standard-cell periphery and have not been typed in again from this run. The controller closes timing at 50 MHz through the OpenROAD flow on sky130_fd_sc_hd, with a setup slack of 6.64 ns and a hold slack of 0.22 ns at the slow and fast corners with a 5% derate and no routing violations (the CI run of commit 0e4130a).

## Layout

![The array layout](fendram_array.png)

The array (two halves of 8 data rows and a dummy row by 16 columns, with both MIM capacitors of every cell) is drawn by layout/fendram_array.py. It has no DRC error in the kit's KLayout deck or in Magic's rules, matches its schematic in netgen, and its read bitline carries 22.8 fF at tt against a budget of 30 fF. Source: the CI run of commit 0e4130a. The other blocks are not drawn yet, so the macro's area is not given.

## Circuit

Each bit is a 2T gain cell. A long-channel write device (nfet_01v8, 0.42/1 um) stores charge on the gate of a read device (nfet_01v8, 0.84/0.3 um), and a read pulls the read word line RWL low. The storage node also has an 11 fF MIM capacitor to VSS and a 2.6 fF MIM capacitor to RWLB, the complement of RWL, which lifts a stored 1 by about 0.17 VDD while its row is read. Without that boost a written 1 (0.71 V at ss, 1.62 V, -40 C) would sit at the read device's threshold (0.67 V). The levels are those of sizing/tables/cell.md, and doc/notes/cell-read-boost.md explains the choice.

Sensing is differential against a reference from dummy cells. A read of one half also reads the far half's dummy row, which holds 1 in even columns and 0 in odd ones, and the far half's read bitlines are shorted in adjacent pairs, so each column sees a reference midway between a 1 and a 0. The dummy rows are rewritten with every write and refresh. A replica bitline, discharged by ordinary cells that are rewritten in every cycle, fires sense enable through a delay chain whose tap the TRIM pins select. The replica row has the decode gate, word-line drivers and load of a data row, so it falls with the data rows at every corner.

| Block (ip/) | Contents |
|---|---|
| fendram_array | fendram_cell, and 9 rows by 16 columns built from fendram_array_pair, drawn by layout/fendram_array.py (doc/array.md) |
| fendram_bitline | RBL precharge, pair switches and WBL drivers, built from fendram_bitline_pair |
| fendram_sense | 16 latch sense amplifiers with transmission-gate isolation and ratioed cross-coupled output latches, built from fendram_sense_pair |
| fendram_replica | replica row, bitline and cells, trip inverter, trim chain with a transmission gate for each tap, fallback delay that ACT resets, wake rewrite, and the SAE, ISO and ISO_N drivers |
| fendram_decoder | 3-to-8 row decode with the read, boost and write word-line drivers of one half |
| fendram_control | static master-slave input registers on two clock phases, SLEEP clock gates, a cycle flag for each half, read enables, pulse chain, clear timing and transmission-gate write-data select |
| fendram_gates | the inverter, nand, nor and delay stage that the periphery is built from |
| fendram_wires | the floorplan's estimated wire loads outside the drawn array, as capacitors, until the other blocks are drawn |
| fendram | the top level |

A rising clock edge with EN high sets the cycle flag of the addressed half, and ACT with it. That half's pair switches open, and the precharge ends four gate stages after they have opened, so it absorbs their gate charge. For a read or a refresh the read enable of the addressed half and that of the far half's dummy row then rise, the addressed row's RWL and the far dummy RWL fall, and the replica's RWL falls in every cycle. The replica bitline trips its inverter, and after the trim delay SAE and ISO rise and ISO_N falls, the RWLs return to VDD and the latches resolve. The output latch, a cross-coupled pair pulled down through stacked select devices, takes Q from the reference-side node as soon as the sense latch has resolved, and holds it until the next read. The sense amplifiers, their enables and the bitline precharge move only in reads and refreshes. In a write the same tap times only the write pulse.

A chain of delay cells from SAE then times the write pulse, which is the same for a write and a refresh. At its start every WBL of both halves is driven low, and the clear ends three delay cells after the far dummy WWL has risen, so that every 1 is written from 0 V for the same time. The WBLs then carry the data (D, or Q for a refresh) in the addressed half and the dummy pattern in the far half, while the addressed row's WWL and the far dummy row's WWL are high. The replica cells are rewritten by the same pulse. When the pulse ends, a short pulse clears the cycle flag, and the bitline and sense-node precharge return. The WBLs park at VDD only after the last word line of both halves has fallen, which each decoder signals on a line that is high while any of its word lines is up. A replica that holds no charge at power-up ends the cycle through a fallback delay from ACT instead, and the same short pulse then clears the flag, so the next edge can start an operation. The fallback delay returns within two gates of ACT falling, so it is low again well before the next cycle.
