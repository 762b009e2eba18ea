# Write traffic on transistors

## Failure

The retention under write traffic rests on the model alone, so a transistor check of its duty weighting was tried: the column-pair slice at tt, 85 C, written by write_column with the zero half on top, then 100 back-to-back writes of 0 to top row 7 (2 us), with a 1 of the top half (row 0, column 1, whose WBL the traffic pulls low) and a 1 of the bottom half (row 0, column 0, whose WBL is low only in each clear) sampled at the start of a cycle before and after.

With the slice's settings (maximum step 1 ns, default tolerances) the traffic cell rose by 0.64 mV and the quiet cell fell by 1.31 mV, each steadily over the 2 us. With a 0.05 ns maximum step and reltol 1e-4 (3.8 CPU-minutes for the 2 us) the quiet cell fell by 0.31 mV and the traffic cell wandered by about 1.5 mV up and back, and the written levels differed by 3 mV from the first run. The model gives a droop of about 0.1 mV for the traffic cell over the same time (3.4 pA at WBL 0 V for a fifth of each cycle, on 15 fF).

## Cause

Over a few microseconds of traffic the integration error of each write cycle's edges is of the same size as, or larger than, the charge that the leakage moves. A droop large enough to measure takes about 10,000 cycles, which at about 0.35 s of CPU a cycle with the default settings, and ten times that with the tight ones, does not fit a bench.

## Fix

None yet. The retention under traffic stays with the model, whose leakage comes from DC runs of the cell with its WBL at VDD and at 0 V, weighted by the duty of back-to-back writes of 0x0000 measured on the macro, and the production trim measures each part under that traffic. The open item retention_traffic in signoff/pending records it. The runs were made by hand on the working tree after commit 0005052, and the script was not kept.
