# Split figures and the form of a netlist

## Failure

In the .ci/run of commit 0005052 the split bench gave bl_split 392.0 mV at tt, against 406.2 mV in the run of commit 13d3258, and node_split_mv 389.6 against 374.0 mV. Between the two commits the only change that a tt run sees is the form of the wire capacitors in ip/fendram_wires.spice, which became `{1.4f * wire_scale}` in place of `1.4f`, with the kit's factor 1 at tt.

## Cause

The CI run's deck of the split bench at tt, run again by hand with ngspice, gave 392.0 mV, and the same deck with every such capacitor written back as a plain number gave 406.2 mV, the figure of the earlier run. An op of a deck with the capacitors alone gives 1.4 fF both ways, so the values are equal. The circuit is the same, and only the simulator's handling of the two forms differs. The smallest split of the 20-cycle stimulus therefore carries about 15 mV of numerical spread, which is small beside the 20 mV limit's margin (147 mV at fs) but larger than the differences between some runs that the notes compare.

## Fix

None is needed for the rows. Compare split figures across commits only where they move by more than about 15 mV, and treat the change of the ss and sf figures in the run of 0005052 (295.0 and 504.5 mV, against 325.4 and 547.5 mV) as partly the capacitors' new value at cap high and partly this spread.
