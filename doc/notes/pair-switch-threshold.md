# Pair switch threshold at the cold corner

## Failure

At ss, 1.62 V, -40 C the first march and access runs read 0xFFFF as 0xAAAA: every even column read its 1 as 0. The even RBL of a reference pair carries the dummy 1 cell, and the odd RBL gets its share of the current only through the pair switch. A standard pfet has a threshold near 0.9 V at that corner, so once the pair fell below about 1 V the switch stopped conducting, the even reference fell as fast as a data 1, and the split of an even column went to zero.

## Change

The pair switch is now a low-Vt pfet (pfet_01v8_lvt, 4/0.35 um), whose threshold is about 0.55 V at that corner, so it conducts down to about 0.6 V on the pair. The replica bitline carries the same device as its open switch. The gate kick of the larger device is absorbed by the precharge, which now ends after the switches have opened (late-half-select.md).

## Still open

With this switch, the precharge fix and TRIM codes 000, 011 and 111, the access bench at ss, 1.62 V, -40 C still read some 0xFFFF words as 0x0000 or 0xAAAA, in different cycles for different codes, while at ss, 85 C it read every word with TRIM 111 (5.73 ns) and failed with 011. In the run with TRIM 000 the fallback of the replica fired before the data RWL fell (replica-fallback.md). Runs with the longer fallback still fail, and their cause is not found yet. The runs were `signoff sim ... access --corner ss` on copies of the project.

The review of the first cut traced these misreads to the clear window, which never reached the cells at that corner (clear-window.md), and to the isolation devices, which stopped passing the bitlines below about 1.1 V (sense-isolation.md). With both repaired, `signoff sim signoff/fendram.toml access --corner ss` read all 112 bits at -40 C and at 85 C.
