# Kit cells of the model's decks

## Failure

The model bench stopped in the CI run of commit 1a7ec58 at its first latch-offset run: ngspice found no sky130_fd_sc_hd__buf_2, the cell that drives SAE, ISO and the precharge in the offset deck. The model's decks took the kit cells from the netlist that signoff gives the command, which holds only the cells that the listed blocks call. Once the replica's bitline load was built from the real leaves, no listed block called buf_2 any more, so the deck lost a cell that it had only found by chance.

## Fix

The model's slice and offset decks take every kit cell that their own text, slice.inc or the copied upper levels call and that the netlist lacks from the kit's library, as the whole-macro runs already did (model/macro_runs.py, kit_blocks). `signoff sim signoff/fendram.toml model --corner tt,ff,fs` then ran every combination to its figures.
