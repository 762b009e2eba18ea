# Fallback reset

## Failure

With the kit's cells extracted from their layouts, the fallback bench failed at ss, -40 C (`signoff sim signoff/fendram.toml fallback --corner ss` on commit 6bd46e0): 8 bits wrong and the cycle flag free only 0.61 ns before the next edge. The fallback chain of eight clkdlybuf4s50 cells rose 7.47 ns after ACT, but it also fell 6.2 ns after ACT fell, because a delay cell delays both edges. Its output TO8 was still high 3.2 ns after the next cycle's ACT had risen, so that cycle's SAE fired early, its pulse spoiled the replica's rewrite, and the following cycles fell back again.

## Fix

The fallback is now three custom steps, each a nand that ACT holds high and a nor that ACT holds low. Only the long nfet of each nand (4 um) sets the delay, and it acts on the rising edge alone, so every step returns within two gates of ACT falling. The delay starts when ACTD rises, and the replica's trip resets it as well, so in a read with a charged replica only the first long gate switches.

| Figure, fallback bench at ss, -40 C | Kit chain | Custom steps |
|---|---|---|
| ACT rise to TO8 rise | 7.47 ns | 6.20 ns |
| ACT fall to TO8 fall | 6.2 ns | 0.45 ns |
| TO8 low before the next ACT | -3.2 ns | 3.77 ns |
| bits_wrong | 8 | 0 |
| flag_free_ns | 0.61 | 2.01 |

A stand-alone copy of the replica with the control's cycle core (not kept) put the fallback at 1.41 to 1.58 times the replica's own ACT to SAE at ss and ff, and at 1.49 at sf, -40 C, where a long-channel delay is fastest against the cell's read.
