# Slice blocks in the model's decks

## Failure

After the sense pair was rebuilt from two one-column leaves, every slice deck of the model bench stopped at its first line with "unknown subckt: ... fendram_sense_pair" (cell_levels_0.sp), and the offset runs of the bench stopped the same way. The model bench ended with an error at every corner.

## Cause

The model's decks include only signoff's netlist, which holds the leaves listed in the configuration. fendram_sense_pair is an upper level of ip/fendram_sense.spice, built from the listed fendram_sense_column, so it is in no netlist that signoff hands a command bench. The plain decks of benches/ include ip/fendram_sense.spice themselves and never saw this.

## Fix

model/cell_runs.py copies into each slice and offset deck the blocks of ip/fendram_array.spice, ip/fendram_bitline.spice and ip/fendram_sense.spice that the netlist lacks, as the whole-macro runs already do for the upper levels. The model bench then ran through at tt, ff and fs and at ff with 1.62 V (signoff sim of the model bench on commit 58429ac).
