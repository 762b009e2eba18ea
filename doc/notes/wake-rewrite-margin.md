# Wake rewrite margin at ss

## Failure

The wake_rewrite row failed at ss and sf, 1.62 V, -40 C. When SLEEP fell exactly 6.0 ns before the edge of the first read, the replica's write word line went below 0.3 V 0.40 ns after that edge at ss and 0.13 ns after it at sf, so the rewrite that the datasheet rule is meant to finish first ended late. The rewrite was the pulse of eight clkdlybuf4s50 cells that AWAKE starts, as long as a cycle's write pulse, and at ss it took 6.16 ns from SLEEP at mid-rail to WWLR below 0.3 V (0.72 ns to WWLR at mid-rail, then the 5.4 ns pulse).

`signoff sim signoff/fendram.toml wake --corner ss` on commit 75f846d gave rewrite_margin_ns of -0.4022 and t_wake_ns of 31.424, and the same bench at sf with the power-up ramp gave -0.1287.

## Fix

The wake pulse has six delay cells. The replica's clear still ends three cells after WWLR rises, so the rewrite writes its 1 for about three cells, which at ss is close to the 2.5 ns that a data row gets after its clear. A replica 1 written for a shorter time sits lower and trips later, which delays SAE of the first read after a wake and leaves its split larger. Every later cycle rewrites the replica with the cycle's own pulse.

The wake bench on the merged tree (`signoff sim signoff/fendram.toml wake --corner ss`, and sf) gave rewrite_margin_ns of 0.6737 at ss and 1.1352 at sf, with t_wake_ns of 31.396 and 30.137.

## With the kit's cells extracted

Once the kit's cells were simulated from their extracted layouts, the six delay cells were slower and the rewrite ended late again. The wake bench on the merged custom periphery (`signoff sim signoff/fendram.toml wake --corner ss,sf` on commit cb2c458) gave rewrite_margin_ns of -0.6659 at ss and -0.2668 at sf, with t_wake_ns of 29.357 and 28.385. With five cells the same bench at ss, sf and fs gave 0.1523, 0.4694 and 1.6355 ns, with t_wake_ns of 29.018, 28.387 and 28.678 and the first read correct at each. The rewrite now writes its 1 for about two cells after the clear.
