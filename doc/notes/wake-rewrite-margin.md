# Wake rewrite margin at ss

## Failure

The wake_rewrite row fails at ss, 1.62 V, -40 C. When SLEEP falls exactly 6.0 ns before the edge of the first read, the replica's write word line goes below 0.3 V 0.40 ns after that edge, so the rewrite that the datasheet rule is meant to finish first ends late. The rewrite is the pulse of eight clkdlybuf4s50 cells that AWAKE starts, and in that run it took 6.16 ns from SLEEP at mid-rail to WWLR below 0.3 V (0.72 ns to WWLR at mid-rail, then the 5.4 ns pulse).

`signoff sim signoff/fendram.toml wake --corner ss` on commit 75f846d gave rewrite_margin_ns of -0.4022 and t_wake_ns of 31.424. The same deck on the ip/ of 6f90e06, through a probe configuration, gave -0.4022 and 31.199, so the failure comes from the wake path and not from the WBL release, the cycle flag clear or the replica load.

## Fix

Not repaired here. The rewrite must stay as long as a cycle's write pulse, so that the replica holds the level of a data 1, which leaves two choices: start the rewrite sooner after SLEEP falls, or raise the datasheet's release rule above 6.2 ns with the wake bench's early release moved to match.
