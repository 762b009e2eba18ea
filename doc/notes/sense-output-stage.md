# Sense output stage: set-reset latch from low-threshold inverters

Q now follows the resolved latch directly. Each sense node drives a low-threshold inverter, two sky130_fd_sc_hd__a22oi_1 gates turn a low node into set or reset for the half being read, and a set-reset latch of two nand2 holds Q. The ports HALF and QEN are gone; RDT and RDB take their place.

## Failure

Review finding 16, output part: Q went through an inverter on each node, a mux2i on HALF and a dlxtp_1 output latch that QEN opened one delay cell (0.65 ns at ss) after SAE. In a scratch run of the old pair with QEN 0.64 ns after SAE (50% to 50%), a 50 mV input and 15 fF and a dfxtp_1 on Q, SAE to Q was 0.98 ns (Q falling) and 1.19 ns (Q rising) at ss, 1.62 V, -40 C, and 0.94 and 0.98 ns at fs, 1.62 V, 85 C. The latch itself had decided long before: its losing node reached mid-rail 124 ps after SAE at ss.

## Design

- Low-threshold inverters. ST drives TLOW and SB drives BLOW through an inverter of a 1/0.15 nfet and a 0.42/0.15 pfet. Their output rises only when the node falls well below mid-rail, so the common-mode dip of the latch at SAE, which both nodes share, cannot set or reset Q.
- Gates. SET_N = not (RDT and TLOW or RDB and BLOW), RESET_N = not (RDT and BLOW or RDB and TLOW). For a top read a low ST (the data side) sets Q and a low SB resets it, so Q follows SB; for a bottom read Q follows ST. With RDT and RDB both low, on writes and in idle cycles, neither gate can fall and Q holds.
- Latch. Q = nand(SET_N, QN) as a nand2_2 for the 15 fF route and the flip-flop pin, QN = nand(RESET_N, Q) as a nand2_1.
- Equal loads. Each node carries one inverter of the same size, whatever RDT and RDB are, and TLOW and BLOW each drive one A2 and one B2 pin. RDT and RDB change only just after a clock edge, while the nodes are precharged and TLOW and BLOW are low, so they cannot move Q.

## Trip against the dip

The inverter's trip (DC, output at mid-rail) against the lowest level of the winning node after SAE with a 1 mV input (near the latch's metastable point, the deepest dip) in the two-read scratch run below:

| Corner | Trip | Winning node's lowest level | Margin |
|---|---|---|---|
| ss, 1.62 V, -40 C | 0.70 V | 0.85 V | 0.15 V |
| sf, 1.62 V, -40 C | 0.60 V | 0.80 V | 0.20 V |
| tt, 1.8 V, 27 C | 0.77 V | 0.94 V | 0.17 V |
| fs, 1.62 V, 85 C | 0.82 V | 0.96 V | 0.14 V |
| ff, 1.98 V, 85 C | 0.83 V | 1.04 V | 0.21 V |

The offset bench now checks this under mismatch: in every step of every search the winning node's inverter must stay below mid-rail after SAE. It did in all 30 samples at each of the five corners.

A data RBL that falls below the trip before SAE sets Q early, in the direction the latch then confirms. A reference RBL below the trip as well (a late SAE, outside the 0.6 V design range) asserts set and reset together, which holds Q at 1 through the nand latch, and since the data node is always the lower one it releases last at the precharge, so Q stays 1. A scratch read of a 1 with the RBLs held at 0.30 and 0.55 V returned Q = 1 at all five corners.

## Speed

SAE (50%) to Q (50%) in the two-read scratch run below, 50 mV input, 15 fF and a dfxtp_1 on Q:

| Corner | Q falling | Q rising | Old pair, falling | Old pair, rising |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.685 ns | 0.663 ns | 0.975 ns | 1.194 ns |
| fs, 1.62 V, 85 C | 0.655 ns | 0.589 ns | 0.943 ns | 0.977 ns |

At ss, for Q falling, the losing node reaches mid-rail 129 ps after SAE, BLOW 361 ps, RESET_N 466 ps and Q 685 ps. Most of the time is the inverter, whose weak pfet (the price of the low trip) pulls up slowly while the node's last few hundred millivolts fall. An inverter twice as wide (2/0.15 and 0.84/0.15) was 30 to 65 ps faster in an early run, but it adds 1.7 fF to each RBL and to the replica's copy of the sense load, which slows the replica and so delays SAE; that delay was not measured. Custom gates with standard-Vt pfets in place of the a22oi and nand2 cells saved about 50 ps more and were not kept.

## Hold through the cycle

A scratch run of eight 10 ns cycles at each corner, with RDT and RDB switching 0.1 ns after each cycle's start: a top read of 1 (RBLs at 0.64 and 0.90 V), a write (RDT and RDB low, SAE fires with both RBLs at VDD), a top read of 0, a write, a bottom read of 1 and of 0 (0.64 or 1.58 V against 0.90 V), and a top read of 1 and a bottom read of 0 with RBLs near VDD (from 1.40 V to 40 mV below VDD). At every corner Q ended each cycle at its expected level, crossed mid-rail once in each read that changed it and never in the writes. In these runs ISO reopens 0.5 ns before the precharge onto RBLs still held at 0.64 and 0.90 V. The winning node stayed above 1.05 V, above every trip, so reset never came on. The losing node rose to at most 0.66 V; only at sf did it pass its trip (0.63 V against 0.60 V), which releases set early and leaves Q held.

## Equal loads

The offset bench without mismatch, with its search stretched to 11 steps, its transient to 8 ns (inputs within 0.1 mV of the flip point take several ns to resolve) and its output check left out, puts the flip point at -0.03 mV at all five corners for RDT/RDB = 1/0, 0/1 and 0/0 alike (doc/notes/sense-output-load.md).

## Pin loads

Charge drawn over a full swing by one pair at tt: RDT 5.8 fF and RDB 5.8 fF, so 46 fF each for the 16 columns, driven by the control block.

## Runs

The same scratch setup as sense-isolation.md: ngspice 45, the kit's combined model library at the five corners, fendram_sense_pair from ip/fendram_sense.spice, RBLs through 2 kohm into 30 fF, controls from sky130_fd_sc_hd__buf_2, device bypass off. The two-read run reads -50 mV (or -1 mV) from 0 ns and +50 mV (or +1 mV) from 10 ns, with RBLs 0.15 V below VDD, SAE and ISO rising at 2.2 and 12.2 ns and falling at 5 and 15 ns, and the precharge from 5.5 and 15.5 ns; the second read is timed. The trips come from DC sweeps of the inverter alone. The old pair's figures come from the same decks on ip/fendram_sense.spice of commit 05dafb1, with HALF low. The decks are not kept.
