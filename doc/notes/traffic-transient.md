# Write traffic on transistors

## Failure

The retention under write traffic rests on the model alone, so a transistor check of its duty weighting was tried: the column-pair slice at tt, 85 C, written by write_column with the zero half on top, then 100 back-to-back writes of 0 to top row 7 (2 us), with a 1 of the top half (row 0, column 1, whose WBL the traffic pulls low) and a 1 of the bottom half (row 0, column 0, whose WBL is low only in each clear) sampled at the start of a cycle before and after.

With the slice's settings (maximum step 1 ns, default tolerances) the traffic cell rose by 0.64 mV and the quiet cell fell by 1.31 mV, each steadily over the 2 us. With a 0.05 ns maximum step and reltol 1e-4 (3.8 CPU-minutes for the 2 us) the quiet cell fell by 0.31 mV and the traffic cell wandered by about 1.5 mV up and back, and the written levels differed by 3 mV from the first run. The model gives a droop of about 0.1 mV for the traffic cell over the same time (3.4 pA at WBL 0 V for a fifth of each cycle, on 15 fF).

## Cause

Over a few microseconds of traffic the integration error of each write cycle's edges is of the same size as, or larger than, the charge that the leakage moves. A droop large enough to measure takes about 10,000 cycles, which at about 0.35 s of CPU a cycle with the default settings, and ten times that with the tight ones, does not fit a bench.

## Fix

The model's weighting is checked at its far end instead. A second slice transient in the model bench holds every WBL at 0 V through each wait, with WEN and CLR high, so the bitline drivers pull all four WBLs low and no write edge falls inside the wait. It runs with the same long steps as the quiet transient and is compared with the model at duty 1. The model agrees within 0.4% to 1.7% at tt, ff and fs, 85 C, and at ff with 1.62 V (signoff sim of the model bench on commit 58429ac), each transient taking about 9 s of CPU. A duty between the two ends, as the trim's traffic makes, still rests on the model, and the production trim measures each part under that traffic. The open item retention_traffic in signoff/pending records it.
