# Replica without charge

## Failure

The replica cells are written only by each cycle's write pulse, which comes after sense enable. A replica that holds no charge, after power-up or a long sleep, never discharges its bitline, so sense enable never comes, the pulse that would write the replica never comes either, and the cycle flag is never cleared. In the first whole-macro run at tt the replica storage nodes started at 0.03 V from the operating point.

The fallback that ends such a cycle was first a chain of five and then of ten dlygate4sd3 cells from ACT. That cell is faster at ss, -40 C (0.27 ns) than at tt (0.37 ns), while the rest of the read path is slower there, so the fallback raced the replica. In a whole-macro probe of the shortened read path at ss, -40 C, ten such cells fired 0.01 ns after the replica's own SAE.

The first read after a long sleep also took its SAE from the fallback, which matches a cell's read at no corner, so it returned a wrong word at ss, sf and fs.

## Fix

The trip of the replica is ORed with ACT delayed by clkdlybuf4s50 cells, whose delay follows the read path across corners. Ten cells gave 6.3 ns at ss, -40 C and 2.7 ns at ff, 85 C, at least twice the time from ACT to the replica's SAE at both corners. The chain toggles in every cycle and drew about 40 uW of the power bench (doc/notes/active-power.md), so it now has eight cells (5.0 ns and 2.2 ns, about 1.5 times that path). A replica without charge ends its first cycle late, and that cycle's pulse writes it.

The falling clock edge was tried in place of the chain, through one inverter of the gated clock. At sf, -40 C the first cycle after the operating point then took its SAE at 10.9 ns, the pulse chain fell back only after the next rising edge, its end of cycle still held the cycle flag in reset there, and the next cycle's write was lost (split bench, word 1 read as 0x0000).

The replica cells are also rewritten as soon as SLEEP falls. AWAKE rising starts a pulse of eight clkdlybuf4s50 cells, as long as a cycle's write pulse, that writes the replica through its own word-line driver, so the first read after a sleep takes its SAE from the replica. SLEEP must therefore fall at least 6 ns before the rising edge of the first operation, which a host meets when it releases SLEEP at least one clock period ahead. The wake bench starts with the replica storage nodes at 0 V and releases SLEEP 0.5 ns after a clock edge.
