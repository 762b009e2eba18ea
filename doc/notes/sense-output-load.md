# Equal loads on the sense nodes

Each sense node drives its own inverter of the same size, and the choice of the reference side is made after the inverters. The inverters were sky130_fd_sc_hd__inv_1 ahead of a sky130_fd_sc_hd__mux2i_1; they are now the low-threshold inverters of the output stage (sense-output-stage.md), ahead of two a22oi_1 gates in which each inverter drives one A2 and one B2 pin.

## Failure

The first netlist took ST and SB straight into the A1 and A0 pins of a sky130_fd_sc_hd__mux2_1. Without mismatch the offset bench then gave +3 mV at tt, +5 mV at ff and +1 to +3 mV at the other corners. The mux's select input enables the stage of the selected pin and cuts off the other, so the selected node carries more gate capacitance and falls more slowly, and the latch leans toward that node.

## Fix

With an inverter on each node both nodes carry the same load for either value of HALF. Without mismatch, a hand run of the offset bench with its search stretched to 11 steps now puts the flip point within 0.04 mV of zero at tt, ss and ff.

With the output stage of sense-output-stage.md, RDT and RDB in place of HALF, the same hand run puts the flip point at -0.03 mV at tt, ss, ff, sf and fs for RDT/RDB = 1/0, 0/1 and 0/0 alike.
