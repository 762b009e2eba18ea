# Split figures and the form of a netlist

## Failure

In the .ci/run of commit 0005052 the split bench gave bl_split 392.0 mV at tt, against 406.2 mV in the run of commit 13d3258, and node_split_mv 389.6 against 374.0 mV. Between the two commits the only change that a tt run sees is the form of the wire capacitors in ip/fendram_wires.spice, which became `{1.4f * wire_scale}` in place of `1.4f`, with the kit's factor 1 at tt.

## Cause

The CI run's deck of the split bench at tt, run again by hand with ngspice, gave 392.0 mV, and the same deck with every such capacitor written back as a plain number gave 406.2 mV, the figure of the earlier run. An op of a deck with the capacitors alone gives 1.4 fF both ways, so the values are equal. The circuit is the same, and only the simulator's handling of the two forms differs. sf has no capacitance key either, so its factor is 1 as well, and its figure moved from 547.5 to 504.5 mV. The smallest split of the 20-cycle stimulus therefore carries 15 to 45 mV of numerical spread, which leaves the 20 mV limit far away (147.2 mV at fs) but is larger than the differences between some runs that the notes compare.

## Fix

None is needed for the rows. Compare split figures across commits only where they move by more than about 45 mV. The change at ss in the run of 0005052 (295.0 mV against 325.4 mV) is partly the capacitors' new value at cap high and partly this spread, and the change at sf is the spread alone. Only the tt deck was run both ways.
