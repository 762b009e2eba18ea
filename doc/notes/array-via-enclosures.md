# Via enclosures in the array cell

## Failure

The first GDS of the array also failed on three enclosures, each drawn once in the cell and so repeated across the array:
- via.5a: the metal1 pad of the substrate tap enclosed its via by 0.065 um at the sides and 0.07 um below, where two opposite sides need 0.085 um.
- via2.4: the via2 under the storage-node landing was centred 10 nm to the right of its metal2 pad, which left 0.03 um of the 0.04 um enclosure.
- m3.4: checked alone, the cell's VSS plate ended at the pair axis (x = 3.44 um) and left half of the tap's via2 outside metal3. In the array the mirrored cell covers it.

## Fix

The tap's metal1 pad reaches 0.085 um below its via, the via2 and via3 of the landing are centred on x = 3.02 um with the rest of the storage-node stack, and the cell's VSS plate runs to x = 3.61 um, the far side of the shared tap. The cell also carries its own port labels now, so that it can be matched alone (fendram_cell in signoff/fendram_array.toml).
