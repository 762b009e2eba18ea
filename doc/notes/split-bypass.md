# Device bypass in the split bench

## Failure

Two split runs at sf, -40 C on the netlists with the sense amplifiers gated to reads gave a negative split. In one the REF of word 9 read bit 2 as 0. The cell held 0.79 V, its boost lifted it to 1.03 V with RWL at 0.02 V, and its RBL still fell only from 1.62 V to 1.47 V and then stayed there until RWL rose, while the neighbouring column with the same stored 1 fell to 0.03 V. In the other, with a slightly different operating point, the REF of word 1 left bit 11's RBL at 0.95 V against a reference at 0.90 V when SAE rose, a split of -46 mV, although the bit read correctly.

A read device with a gate overdrive of several hundred millivolts cannot stop conducting with its drain at 1.47 V. The same deck with `bypass=0` and nothing else changed gave a smallest RBL split of 457 mV and a smallest latch input of 652 mV at sf, and read every bit (`signoff sim signoff/fendram.toml split --corner sf` on copies of commit 704db99 with the two options). ngspice's device bypass had reused a stale evaluation of that device.

## Fix

The split bench turns bypass off in its own control block, because its figures are the analog levels that the bitline rows judge. It costs about 1.5 times the CPU (1,292 s against 872 s at sf). The other whole-macro benches keep bypass and say so. Their figures are digital decisions and delays, every latch input in the split bench is above 100 mV at every corner, and a stale device there shows as a wrong bit, which the march counts.
