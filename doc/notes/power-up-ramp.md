# Power-up ramp of the whole-macro benches

## Failure

Every whole-macro run at sf, -40 C started from a false operating point (sf-operating-point.md), and the wake and clear runs there cost 575 s and 600 s of CPU against 129 s and 150 s at ss. The datasheet's power-up sequence (VDD ramped with SLEEP high, then SLEEP released at least 6 ns before the first edge) was not simulated anywhere.

## Fix

The harness ramps VDD and the bench supply from 0 V over the first 4 ns, every input source holds SLEEP high through the ramp, and each deck starts its transient from 0 V with `uic`, so no deck solves an operating point. SLEEP falls half a period before the first edge, 10 ns after the start, which also rewrites the replica. The same short run of the wake deck took 99 s of CPU at sf against 575 s, and the clear deck 92 s against 600 s (`signoff sim signoff/fendram.toml wake --corner sf` and `clear --corner sf` on the working tree after commit 6f90e06).

An initial condition on Q does not last through the ramp: Q powered up at 0 V at every corner in a ten-cycle probe. The march and the wake run need Q at the inverse of their first read, so their stimulus holds each Q with a 10 mS behavioural conductance to that level until 2 ns after the ramp and then lets go.

The model's whole-macro runs (model/macro_runs.py) take the same sources from benches/stimulus.py, start with `uic`, and read the supply as the largest value of VDD, since VDD starts at 0 V.
