Design review
=============

The plan of fendram was reviewed before any design work, by reading the specification, the plan and the locked limits, and working concrete cases through them by hand. A second review of the plan later added five cases, a review of the first whole-macro netlists added nine findings, and a review of the signed-off macro thirteen more. The tables keep them in that order. Each line gives the failing case, its severity, the fix in the design, and the run or test that covers it, or says plainly that nothing covers it yet and which part will.

Severity is high where the case makes the macro read or write wrong data at a corner of the specification, medium where it costs a limit's margin, and low where it costs only time in verification.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V, -40 C a written 1 loses two coupling steps and leaves the read device near its threshold, and a replica held by a follower runs far faster than a real cell, so SAE comes early.
     - high
     - The sizing tables showed the threat was worse than the plan assumed: the read device's threshold is 0.67 V at ss, -40 C, against a written 1 of 0.71 V. Each cell therefore has a read-boost capacitor from its storage node to RWLB, the complement of its read word line, which lifts the node by about 0.17 VDD while the row is read. The storage capacitor (11 fF to VSS) keeps each coupling step under 0.07 V. The replica cells are ordinary cells, written from 0 V in every cycle's pulse as a data 1 is.
     - sizing/tables/cell.md (overdrive after both steps: 251 mV at ss and 388 mV at sf, -40 C); the split bench at every corner with one TRIM code.
   * - 2
     - Q taken from the data-side node inverts every bit.
     - high
     - Q and the write-back data come from the reference-side node (SB for a top read, ST for a bottom read).
     - march bench (checkerboard read back by REF, then the inverse). The split bench reads back a refreshed checkerboard and a refreshed 0xFFFF.
   * - 3
     - A refresh's write-back races the sense precharge at the clock fall.
     - high
     - Write-back data come from the output latch, a set-reset latch that holds Q once the sense latch has resolved and keeps it through the precharge. The sense and RBL precharge and the WBL park follow the end of the pulse through the cycle flag.
     - march bench, which reads all 16 words by REF and prints the WWL-off to WBL-release margin (wbl_margin_ns). The split bench reads back a refreshed checkerboard.
   * - 4
     - A resistive RWL driver lifts RWL more for 0xFFFF than for the dummy row and moves the midpoint.
     - high
     - Every RWL pull-down, the dummy rows' too, is a 24 um nfet: 31 ohm at ss, 37 ohm at ff, 42 ohm at fs, from hand runs of one decoder with current sinks, which are not kept as benches.
     - split bench with 0xFFFF, 0x0000 and a walking 1 beside the checkerboard.
   * - 5
     - Write traffic drains stored 1s faster than the trimmed interval allows.
     - medium
     - WBLs park at VDD and the WWL pulse is short. The trim writes 0x0000 to a sacrificial word of one half in every cycle of its wait, so it measures retention under the worst traffic that half's columns can see. The model weights the write device's leakage at WBL 0 V by the duty of back-to-back writes of 0x0000, which its bench measures on the macro (0.20 at tt and 0.14 at ff, 85 C), and retention runs set gmin to 1e-15.
     - Model bench: 4.47 ms at tt and 5.27 ms at ff, 85 C, under that traffic against a stored interval of 2.18 ms (`signoff sim signoff/fendram.toml model` on commit 1bee515). Row trim_bench runs the traffic waits on the ports of a behavioural macro that takes those figures (commit f268be9). Not covered on transistors: no run holds traffic as long as a trimmed interval, which stands in signoff/pending.
   * - 6
     - A coarse trim step halves to an unsafe code.
     - medium
     - Steps of 3,200 cycles (64 us, after finding 19), a valid flag, a fail flag below code 2, 127 when every code passes, and a search that a reset clears. At the trimmed interval of 2.18 ms the model's standby power is 1.48 uW at tt, 27 C (`signoff sim signoff/fendram.toml model` on commit 1bee515).
     - Row trim_bench: Icarus cases just under 2, 10 and 20 steps and just over 2 and 10, none passing, all passing and a reset during a wait, each against the code, valid and fail computed from its retention, with no failure in 17 cases (`signoff sim signoff/fendram.toml trim_bench` on commit f268be9).
   * - 7
     - A refresh writes back a weaker 1 than a write, because its WWL pulse is shorter.
     - high
     - Write and refresh take their WWL pulse from one delay chain that starts at SAE, with the same width.
     - split bench: write all, REF a word, write a neighbour, read the word.
   * - 8
     - A bisection of transistor retention cannot fit its run.
     - low
     - One retention transient of the column-pair slice per corner, with steps of up to 5 us in the waits, reading one row at a time at waits from 0.4 to 1.6 times the model's prediction.
     - Model bench and row model_retention: 6,176 steps and 36 to 42 s of CPU at tt, 7,086 steps and 32 to 46 s at ff, 85 C, with the model within 7.1% and 11.6% of the transistors (`signoff sim signoff/fendram.toml model` on commit 1bee515).
   * - 9
     - The verification plan misses its 30 minutes.
     - low
     - Benches run with a 2 ns maximum step, the KLU solver and device bypass. The march has 64 active cycles, the split 20 and the power bench 16. The CI log prints the wall-clock and CPU time of each run, the CPU time of each bench and the total.
     - .ci/run.
   * - 10
     - The trim never tests the rows that refresh the dummies.
     - medium
     - The trim's passes use words 0 and 8, then 7 and 15, as sacrificial words, refresh them by REF and check the Q of each REF, so no word escapes a read after the wait.
     - Row trim_bench: a weak cell in word 0 and one in word 7 (cases weak_0_row_0 and weak_1_row_7) each make a 200 us part store code 29 at the bench's short step, where the bench expects 49 without them (commit f268be9).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A written 1 keeps climbing on the subthreshold tail of the write device with every pulse, so a dummy 1 rewritten a thousand times sits about 0.14 V above a data 1 just changed from 0, and the reference runs faster than a data 1.
     - high
     - Every write and refresh pulse starts with a clear window in which all WBLs of both halves are low, so every 1, data or dummy, is written from 0 V for the same time. The replica cells are written the same way.
     - split bench: both dummy rows start above the written level, at 0.7 VDD, and every read against them must still show its split.
   * - 2
     - Replica cells held in precharge charge throughout standby, so after a long sleep the replica runs several times faster than a real cell and the first read fails.
     - high
     - The replica cells are written only during each cycle's WWL pulse, from 0 V, like a data 1, and rest isolated in standby. A replica that has lost its charge ends the cycle through a fallback delay from ACT, late but safe.
     - wake bench: the run starts asleep with the replica storage nodes at 0 V and reads the first word after SLEEP is released.
   * - 3
     - Cell mismatch at ss and sf, -40 C leaves the weakest of 256 cells below the midpoint reference, and no row reads fresh cells under mismatch at the cold corners.
     - high
     - The read boost raises the overdrive after both coupling steps to 251 mV at ss and 388 mV at sf, -40 C, and the read device is 0.84/0.3 um, which the kit's mismatch model gives about 7 mV of threshold sigma. Four sigma is then about a tenth of the overdrive.
     - Row cold_mismatch_read: 20 fixed-seed mismatch samples of the column-pair slice at ss and sf, -40 C write and read a 1 and a 0 in every row against the dummy reference with the real sense pair. No errors, and a smallest latch input of 50.1 mV at ss and 210.4 mV at sf (`signoff sim signoff/fendram.toml cold_read` on commit d211a14).
   * - 4
     - Trim and the retention bench always refresh the dummies before reading, so a leaky dummy cell ships, and the 10 us figure is never taken against a reference as old as the data.
     - medium
     - The retention bench reads one half 10 us after its data and both dummy rows were written, with no refresh or write between, in each of its 40 samples. After each wait the trim reads the quiet half without a REF, against a dummy row as old as its data.
     - Row aged_reference: no errors and a smallest split of 599.9 mV at ff (`signoff sim signoff/fendram.toml retention` on commit 734b327). Row trim_bench: a weak dummy 1 (case weak_dummy_1) makes a 200 us part store code 29 (commit f268be9).
   * - 5
     - Trim writes 0x0000 to the halves alternately, which gives even columns half the stress of a host writing zeros to one half every cycle.
     - medium
     - During the wait the trim writes 0x0000 to one half only, on every cycle, reads that half back, and repeats for the other half with both patterns and both sets of sacrificial rows.
     - Row trim_bench runs the sequence against a behavioural macro (commit f268be9). Its retention does not depend on the traffic, so the effect of the traffic on a cell is left to the model, which gives it for the half that takes the traffic.

Review of the first cut
-----------------------

The first whole-macro netlists were reviewed by reading them and by short simulations of block slices and of the access bench at ss with its inner nodes probed. The figures in the fix column come from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ss, -40 C the clear window ended 0.2 to 0.58 ns before the row and dummy WWLs rose, so no cell was cleared, a dummy 1 sat above a data 1 and 0xFFFF read as 0x0000 or 0xAAAA.
     - high
     - The clear ends three clkdlybuf4s50 cells (1.9 ns at ss, -40 C) after the far dummy WWL has risen, and the replica's clear ends the same way after its own WWL (doc/notes/clear-window.md). The third cell came with the crossing at ff with the MIM high (doc/crossings.md).
     - clear bench and row clear (at most 100 mV at every corner; 36.3 mV at worst, at fs, in the .ci/run of commit 13d3258, on the extracted array), the crossing of ff with the MIM high (45.3 mV, doc/crossings.md), and the fault clear_from_pulse_start, which fails that row in the same run.
   * - 12
     - RDEN and RRDEN rose again at the end of every read, because SAE fell before ACTD, so the row was read a second time while the precharge started.
     - high
     - Every read enable is also gated by ACT, which falls first (doc/notes/read-enable-glitch.md).
     - Not covered by a row. In whole-macro probes of a ten-cycle sequence at ss and at ff (scratch runs, not kept), no read enable rose above 1 mV and no RWL moved more than 8 mV once SAE had fallen.
   * - 13
     - CLR toggled in every cycle, about 0.6 pJ a cycle.
     - medium
     - CLR is gated by WR and held by P3, so it moves only in write and refresh cycles. The sense amplifiers, their enables and the bitline precharge also move only in reads and refreshes, and the replica's fallback chain is two cells shorter (doc/notes/active-power.md).
     - power bench and row p_active at tt: 0.585 mW in the .ci/run of commit 13d3258, on the extracted array. The 0.45 mW aimed at is not reached.
   * - 14
     - The standard-Vt isolation pfets stopped passing below about 1.1 V at ss, -40 C, so the sense nodes held 58 to 79 mV of an RBL split of 260 to 320 mV.
     - high
     - Low-Vt transmission-gate isolation, and the latch's cross pfets behind a header that opens at sense enable (doc/notes/sense-isolation.md).
     - split bench, which prints the split at the sense nodes (node_split_mv) beside the RBL split: 351.3 mV at ss and 137.6 mV at fs, at worst, in the .ci/run of commit 13d3258, on the extracted array.
   * - 15
     - A whole-macro bench resolved a latch by the simulator's step, not by the circuit, with device bypass on.
     - medium
     - The offset search runs with device bypass off. The split bench runs without it too, because with bypass a read device at sf, -40 C once stopped discharging its RBL halfway (doc/notes/split-bypass.md). The other whole-macro benches keep bypass and say so in their decks, because every latch input of the split bench stays above 100 mV.
     - offset bench; split bench: smallest latch input (node_split_mv) 137.6 mV at fs and 351.3 mV at ss in the .ci/run of commit 13d3258.
   * - 16
     - Clock to Q was 6.11 to 6.71 ns at ss, -40 C.
     - high
     - Per-half read enables that go straight into the decode gates, a trim tap select of two gate levels after a static one-hot decode, the replica row matched to a data row, and an output set-reset latch that follows the resolved sense latch (doc/notes/replica-row.md, doc/notes/sense-output-stage.md).
     - access bench and row t_access: 5.35 ns at -40 C and 5.11 ns at 85 C in the .ci/run of commit 13d3258, on the extracted array.
   * - 17
     - The first read after SLEEP took its SAE from the fallback delay and was wrong at ss, sf and fs.
     - high
     - The replica cells are rewritten by a pulse as soon as SLEEP falls, and the fallback uses clkdlybuf4s50 cells, which stay slower than the replica at every corner (doc/notes/replica-fallback.md).
     - wake bench at every corner, starting with the replica at 0 V: 24.7 ns at worst, at ss, in the .ci/run of commit 13d3258.
   * - 18
     - CI did not fit a machine with 2 cores.
     - medium
     - A march of 64 active cycles, a split of 20, a power run of 16, the decoder and bitline gates written with one device per stack position (3,720 MOSFETs in the macro against 4,572), the Q loads of the host's first gate, data registers clocked only in writes, and a CPU report in CI.
     - .ci/run prints each run's CPU time, each bench's and the total. The run of commit 13d3258 took 396 CPU-minutes, up from 323 for commit 4d555c9 with the extracted array and the split bench without bypass, and the run of commit 0005052 took 480 with the model, the trim logic and their faults, so the budget is still missed and stands in signoff/pending.
   * - 19
     - The trim's 0.64 us steps reach only 163 us, far short of a typical part's retention at 85 C.
     - medium
     - The model shows that quiet retention at 85 C is set by the 1s, not by a rising 0, which stalls about 80 mV above VSS (doc/notes/model-trip-level.md). Under traffic it gives 4.47 ms at tt and 5.27 ms at ff, so steps of 3,200 cycles (64 us) and a 7-bit code reach 8.13 ms and put the two parts at codes 69 and 82.
     - Model bench (`signoff sim signoff/fendram.toml model` on commit 1bee515). Row trim_bench: cases ff_table and tt_table store codes 41 and 34 from the model's figures (commit f268be9).

Review of the signed-off macro
------------------------------

The tree of commit 0a097af, on which every row was met, was reviewed by reading every netlist, bench, stimulus generator, the model, the trim logic and the documents, and by short probes of copies of the tree. The findings are about benches that were easier than the macro, orderings with little margin, and the trim's guard band. The CI run named in the last column is that of the commit that repaired them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The retention, cold-read and model slices took SAE, the clear and WWL from one fixed schedule, which at ff gave 1.03 ns from RWL to SAE and 1.66 ns of writing after the clear, where the macro gives 0.67 and 1.08 ns.
     - high
     - The slice's edges are set per corner (benches/retention_stimulus.py, TIMING) about 10% inside the shortest windows of a ten-cycle whole-macro probe, after the slice drivers' own delays. A deck that runs at several corners takes the earliest edges of them, and a model run at a supply other than its corner's takes the earliest edges of every corner at that supply. The slice's windows at each corner's edges are kept in SLICE_WINDOWS, and the march prints the macro's shortest windows beside them.
     - Rows slice_read_window, slice_clear_window and slice_write_window at every corner, margins of the macro over the slice of 0.038, 0.109, 0.036, 0.028 and 0.074 ns (RWL to SAE), 0.118, 0.239, 0.103, 0.236 and 0.158 ns (clear after WWL) and 0.179, 0.213, 0.091, 0.232 and 0.130 ns (writing after the clear) at tt, ss, ff, sf and fs in the .ci/run of commit e1848d1. At ff the macro gives 0.642 ns from RWL to SAE and 1.073 ns of writing against the slice's 0.606 and 0.982 ns, at ss 1.439 and 2.499 ns against 1.330 and 2.286 ns. retention_10us, retention_bits, retention_40us, aged_reference, cold_mismatch_read and model_retention ran on the new edges in the same run. The model's slices also run at tt, 85 C and at ff with 1.62 V, where no march runs: ten-cycle whole-macro probes there (`signoff sim` of a probe deck with `--at temp=85` and `--at vdd=1.62` on commit a87e894) gave shortest windows of 0.878, 1.440 and 1.483 ns and of 1.021, 1.486 and 1.698 ns (read, clear, write), longer than the slice's 0.814, 1.291 and 1.296 ns at tt (measured at 27 C) and 0.606, 0.936 and 0.982 ns at ff's edges. The slice's own windows at tt, 85 C were not measured.
   * - 21
     - The WBLs were released one dlygate4sd3 after ACT fell, 0.32 to 0.36 ns after the later word line at ff, 1.98 V, and no row held the margin.
     - medium
     - Each decoder drives WWLON, a ratioed nor of its nine WWLs, and WEN falls only after both halves' WWLON have fallen (doc/notes/wbl-release.md).
     - Row wbl_release (at least 0.5 ns at every corner), from the later of the row's and the far dummy's WWL: 0.968, 1.736, 0.640, 1.516 and 1.202 ns at tt, ss, ff, sf and fs in the .ci/run of commit e1848d1.
   * - 22
     - t_wake was set by a release 19.5 ns before the first operation, and the datasheet's release rule was never simulated.
     - medium
     - The wake bench releases SLEEP twice from a replica at 0 V: 6.0 ns before the first read's edge, and 5.9 ns before an edge with EN low so that the read waits a period more. The first release showed the replica's rewrite ending 0.40 ns after the edge at ss, so the wake pulse now has six delay cells (doc/notes/wake-rewrite-margin.md).
     - Rows t_wake and wake_rewrite at every corner: t_wake of 29.12, 31.40, 28.34, 30.14 and 30.47 ns and a rewrite margin of 2.90, 0.67, 3.62, 1.14 and 2.49 ns at tt, ss, ff, sf and fs in the .ci/run of commit e1848d1.
   * - 23
     - After a cycle that ended through the fallback, ACT was released 1.32 ns before the next edge at ss, -40 C.
     - high
     - ACT is cleared by a pulse of two delay cells from the rise of P3 (doc/notes/cycle-flag-clear.md).
     - Row after_fallback at ss: the fallback bench powers up with SLEEP low and the replica at 0 V, checks that the first cycle ends through the fallback, and writes and reads a word in the two cycles after it. No bit wrong, and the flag is clear 6.22 ns before the next edge, in the .ci/run of commit e1848d1 (1.89 ns on the tree before the repair, in a probe of the same bench).
   * - 24
     - The first REF of the inverse pass expected the word that the last REF of the first pass had left on Q, so 16 bits were scored with no read.
     - medium
     - The inverse pass starts at word 1, and Q starts at the inverse of the first read, held there through the power-up ramp.
     - tests/test_stimulus.py checks that every read of the march changes every bit of Q; row march.
   * - 25
     - The trim's supply was not stated, and an ff part trimmed at 1.98 V is refreshed 28% later than its cells hold at 1.62 V.
     - medium
     - The trim runs at 1.62 V and 85 C. The model bench runs at ff and fs process at 1.62 V as well, and the step (3,200 cycles, 64 us) and the 7-bit code keep every part in range.
     - Rows trim_range and trim_range_low_supply (at least 8 steps below the retention under traffic): 22.0 steps for an ff part at 1.62 V, 49.0 at fs, 62.8 at tt and 65.8 at ff with 1.98 V in the .ci/run of commit e1848d1. The datasheet's trim section gives the supply and the reason.
   * - 26
     - A part that passed the top code stored 127 and was refreshed with no guard band.
     - medium
     - Such a part stores 63 and sets the saturated output.
     - Icarus case all_passing, row trim_bench.
   * - 27
     - The behavioural macro gave each cell one retention, so a trim that made too little write traffic still passed 16 of 17 cases.
     - medium
     - The behavioural macro counts the cycles that hold each column's WBL low, and each cell and dummy cell has a quiet and a traffic retention typed in from the model bench of the CI run of commit e1848d1.
     - Row trim_bench: 21 cases. A mutation that writes the traffic once per step failed 7 of them with the figures of the model runs of commit 58429ac (run by hand, not kept).
   * - 28
     - The retention under write traffic, on which the step and the stored interval rest, was not checked on transistors.
     - medium
     - The model bench runs a second slice transient with every WBL held at 0 V and compares it with the model at duty 1, interpolating within one column. The datasheet says which figures the transistors check.
     - Rows model_traffic_retention and model_traffic_retention_low_supply: within 0.9, 0.6 and 4.2% at tt, ff and fs, and 4.0% at ff with 1.62 V, in the .ci/run of commit e1848d1. The retention at the trim's own duty stays an open item (retention_traffic in signoff/pending).
   * - 29
     - The replica copied the bitline and sense devices by hand.
     - low
     - The replica's bitline load is a fendram_bitline_pair and a fendram_sense_column (doc/notes/replica-load.md).
     - access bench at ss: 5.50 ns at -40 C and 5.20 ns at 85 C, all 112 bits correct, in the .ci/run of commit e1848d1.
   * - 30
     - The README repeated the datasheet and carried a stale trim section, and `make march` failed on a fresh clone for want of gdstk.
     - low
     - The README opens with the macro, its diagram and its results, and points to the datasheet. `make march` installs the Python packages first.
     - Read on this commit; `make march` run on a fresh clone with an empty HOME up to the start of the simulation.
   * - 31
     - sizing/sweep.py named the kit's path.
     - low
     - It reads PDK_ROOT.
     - tests/test_sizing.py.
   * - 32
     - The clear bench kept device bypass for an analog level.
     - low
     - It runs without bypass.
     - Rows clear (every corner) and clear_ss: 7.67, 11.87, 29.11, 11.65 and 40.16 mV at tt, ss, ff, sf and fs in the .ci/run of commit e1848d1.
   * - 38
     - Kit cells simulated without their layout parasitics hid about 1 ns of access time and 0.12 mW.
     - high
     - Kit cells extracted from their layouts; custom control, replica and sense output (doc/notes/kit-cell-parasitics.md).
     - Rows t_access, after_fallback, fallback_flag_free, fallback_chain_free; p_active stays open.
   * - 39
     - A word written at 1.62 V can read wrong at ss, -40 C once VDD has risen to 1.98 V and both reference rows were rewritten there.
     - medium
     - The datasheet and the README ask for a steady VDD from a write to its read or refresh.
     - Reading; no bench moves VDD.
