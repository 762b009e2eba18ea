# Boost plates between column pairs

## Failure

The first GDS of the array failed DRC with 63 capm.2b errors in KLayout and 378 capm.11 errors in Magic, all at the boundaries between column pairs. The cell's RWLB plate (the bottom plate of the 1 um boost capacitor) stopped 0.29 um short of the cell's edge, so the plates of two mirrored neighbours faced each other across a 0.58 um gap. Only the 0.48 um RWLB strip at the top of the plates joined them.

## Cause

Both decks treat each plate as a separate bottom plate where the gap between them is not covered by metal3. KLayout then asks for 1.2 um between the two plates (capm.2b), and Magic asks for 1.34 um between a capacitor and any metal3 that does not touch it (capm.11).

## Fix

The RWLB plate runs to the cell's edge (x = 0), so the plates of neighbouring pairs merge into one piece of metal3 under both boost capacitors, which sit 0.86 um apart (capm.2a asks for 0.84 um). The array is clean in both decks since then.
