# Sense isolation that passes down to 0.6 V

Each sense node now reaches its RBL through a transmission gate of low-Vt devices, a pfet_01v8_lvt (2/0.35, gate ISO) beside an nfet_01v8_lvt (0.84/0.15, gate ISO_N). The latch's cross pfets take their supply through a header pfet (2/0.15, gate ISO_N), which is off until sense enable. ISO_N is a new port of fendram_sense and fendram_sense_pair, right after ISO: it is the complement of ISO, high while the gate passes, and falls as ISO rises at sense enable.

## Failure

Review finding 14: at ss, 1.62 V, -40 C the sense nodes held 58 to 79 mV of an RBL split of 260 to 320 mV, because the isolation pfets had stopped passing once the RBLs fell below about 1.1 V.

A scratch run of one pair shows it. Both RBLs fall from VDD between 0.5 and 1.5 ns, through 2 kohm into 30 fF as in benches/offset.sp, the top one to 0.64 V and the bottom one to 0.90 V, and the drivers of SAE, ISO and ISO_N start to switch at 2.2 ns. At that moment the old pair's nodes held 47 mV of a 261 mV split at ss and 39 mV of 260 mV at sf, with ST 385 mV and SB 171 mV above their RBLs at ss.

## Cause

The isolation pfet (pfet_01v8, 1/0.15) has its gate at 0 V, so its gate drive is the RBL level itself, and at ss, -40 C its threshold is 0.9 to 1.1 V with the body at VDD. A DC run of the device with 10 mV across it gives 32 kohm at 1.1 V and 1.1 Mohm at 0.9 V.

## Fix

A transmission gate of low-Vt devices. The pfet carries the upper range and the nfet, whose gate is at VDD, the range below about 0.8 V. From VDD down to 0.6 V the gate stays under these resistances (DC runs, 10 mV across it):

| Corner | Worst, 0.6 V to VDD | At 0.9 V | At 0.6 V |
|---|---|---|---|
| ss, 1.62 V, -40 C | 17.6 kohm | 12.3 kohm | 3.2 kohm |
| sf, 1.62 V, -40 C | 9.6 kohm | 8.8 kohm | 1.7 kohm |
| tt, 1.8 V, 27 C | 4.4 kohm | 3.0 kohm | 1.6 kohm |
| fs, 1.62 V, 85 C | 5.6 kohm | 5.6 kohm | 3.0 kohm |
| ff, 1.98 V, 85 C | 2.9 kohm | 1.5 kohm | 1.2 kohm |

In the scratch run above, each node's level less its RBL's level just before SAE (at 2.2 ns, 0.7 ns after the ramps end):

| Corner | ST less RBLT (0.64 V) | SB less RBLB (0.90 V) | RBL split | Node split |
|---|---|---|---|---|
| ss | -0.1 mV | +12.5 mV | 262.6 mV | 275.2 mV |
| sf | -0.1 mV | +7.4 mV | 262.4 mV | 269.9 mV |
| tt | +0.6 mV | +1.9 mV | 260.8 mV | 262.1 mV |
| fs | +0.8 mV | +3.1 mV | 260.7 mV | 263.0 mV |
| ff | -0.1 mV | +0.8 mV | 261.6 mV | 262.6 mV |

The node at 0.9 V is still settling at ss and sf, with a time constant of 0.36 ns at ss and 0.26 ns at sf (from its lag at 1.7, 1.9 and 2.1 ns), because only the pfet conducts at that level there. It lags on the side of a wider split. With the top RBL at 0.60, 0.70 and 0.75 V instead (bottom at 0.90 V) the top node stays within 4 mV of its RBL at ss and sf.

The pfet width is a trade between that settling and the load on the RBL. A passing gate puts its own gate capacitance on the RBL, about 4.6 fF per um of this pfet. Same scratch run at ss, and the load that one sense input puts on its RBL while both RBLs fall together from VDD to 0.9 V (current into the RBL over its rate of fall, upper half of the ramp):

| Pfet width | SB less RBLB at ss | Load on the RBL |
|---|---|---|
| 1 um | +32.7 mV | 14.1 fF |
| 2 um (chosen) | +12.5 mV | 19.0 fF |
| 3 um | +7.5 mV | 23.6 fF |
| 4 um | +5.3 mV | 28.1 fF |

The old input loaded its RBL with 11.0 fF at the same corner, above 1.1 V, and with 6.3 fF below it, where its pfet no longer passed. The new input adds about 8 fF to an RBL whose whole budget is 30 fF, which the RBL budget and the replica must now carry. A 0.42 um nfet in place of the 0.84 um one would save 0.5 fF, but it leaves a node 15 mV above a 0.75 V RBL at ss, where 0.84 um leaves 4 mV.

## The header

Once the nodes follow the RBLs down to 0.6 V, the low-Vt cross pfets conduct: the pfet of each node has its gate on the other node, 0.7 to 1 V below VDD. In the scratch run without the header, the RBL sources absorbed this current from the cross pfets just before SAE:

| Corner | RBLs at 0.64 and 0.90 V, no header | RBLs at 1.1 and 1.45 V, no header | With the header, either case |
|---|---|---|---|
| ss | 36 and 37 uA | 1.0 and 0.2 uA | under 1.4 uA |
| tt | 127 and 90 uA | 30 and 18 uA | under 2.3 uA |
| ff | 239 and 136 uA | 96 and 49 uA | under 0.8 uA |

A cell reads 18 uA at ss (cell-read-boost.md), so without the header the latch would fight the discharge of its RBLs and, through the shorted reference pair, lift its neighbour's reference. The old pair had the same path at tt and ff, where its standard pfet still passed: in the scratch run its sources absorbed 32 to 123 uA at tt, fs and ff. With the header (gate ISO_N, off until sense enable) what remains is settling current and leakage. The header leaves the latch as fast as before: for a 50 mV input at ss the losing node reaches mid-rail 129 ps after SAE with it and 132 ps without, and SAE to Q is 685 ps and 688 ps.

## Pin loads

Charge drawn over a full swing by one pair (two columns) at tt, during a read with the RBLs near 1.4 V: ISO 14.0 fF (3.7 fF before), ISO_N 6.3 fF, SAE 5.6 fF (unchanged). For the 16 columns that is 112 fF on ISO and 51 fF on ISO_N. ISO_N must switch with ISO: while ISO has risen and ISO_N has not yet fallen, the nfets still join the nodes to the RBLs and the header is still off.

## Offset

The untrimmed offset sigma from `signoff sim signoff/fendram.toml offset --corner C` (30 samples, device bypass off) with this isolation and the output stage of sense-output-stage.md: tt 6.94 mV, ss 6.84 mV, ff 6.85 mV, sf 6.70 mV, fs 6.77 mV, against 6.91, 6.61, 6.70, 6.45 and 6.65 mV before. With this isolation and the old output stage the tt figure was 7.00 mV.

## Runs

Scratch runs in ngspice 45 with the kit's combined model library at ss (1.62 V, -40 C), sf (1.62 V, -40 C), tt (1.8 V, 27 C), fs (1.62 V, 85 C) and ff (1.98 V, 85 C), device bypass off. The resistances come from DC sweeps of the two devices alone, from 0.6 V to VDD in 10 mV steps. The other runs instantiate fendram_sense_pair from ip/fendram_sense.spice, with SAE, ISO and ISO_N from sky130_fd_sc_hd__buf_2, RDT high, and 15 fF and a dfxtp_1 on each Q; the idle column's RBLs follow the top source through 1 kohm into 60 fF. For the loads, ideal ramps drive both RBLs in place of the 2 kohm sources. The decks are not kept. The old pair's figures come from the same decks on ip/fendram_sense.spice of commit 05dafb1.
