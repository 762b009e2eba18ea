# Storage-node names after extraction

## Failure

The first whole-macro run on the extracted array (`signoff sim signoff/fendram.toml split --corner tt`) stopped in ngspice at the bench's `.ic` line: `IC on non-existent node - xdut.xarrt.xp0.xcd0.sn`, then `.ic syntax error`.

## Cause

The extracted array is one flat subcircuit, in which the storage node of cell xcd0 in pair xp0 is the net `xp0_xcd0_sn`. signoff renames such probes by itself only where the drawn cell is instantiated in the deck. Inside the macro the array is instantiated by fendram, which the deck includes, so `xdut.xarrt.xp0.xcd0.sn` reaches ngspice as written.

## Fix

benches/split.sp, benches/clear.sp and the initial conditions that benches/stimulus.py writes name the flat nets, for example `v(xdut.xarrt.xp0_xcd0_sn)`. These benches therefore need the extracted array and no longer run with `--schematic`.
