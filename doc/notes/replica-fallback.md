# Replica without charge

## Failure

The replica cells are written only by each cycle's write pulse, which comes after sense enable. A replica that holds no charge, after power-up or a long sleep, never discharges its bitline, so sense enable never comes, the pulse that would write the replica never comes either, and the cycle flag is never cleared. In the first whole-macro run at tt the replica storage nodes started at 0.03 V from the operating point.

The fallback that ends such a cycle was first a chain of five and then of ten dlygate4sd3 cells from ACT. That cell is faster at ss, -40 C (0.27 ns) than at tt (0.37 ns), while the rest of the read path is slower there, so the fallback raced the replica. In a whole-macro probe of the shortened read path at ss, -40 C, ten such cells fired 0.01 ns after the replica's own SAE.

The first read after a long sleep also took its SAE from the fallback, which matches a cell's read at no corner, so it returned a wrong word at ss, sf and fs.

## Fix

The trip of the replica was first ORed with ACT delayed by ten clkdlybuf4s50 cells, 6.3 ns at ss, -40 C and 2.7 ns at ff, 85 C, at least twice the time from ACT to the replica's SAE at both corners. That chain toggled in every cycle and drew about 30 uW (doc/notes/active-power.md), so the trip is now ORed with the low phase of the gated clock instead. A replica without charge ends its first cycle at the falling clock edge, and that cycle's pulse writes it. The clock must therefore stay high for at least 6 ns, longer than the 4.6 ns from the rising edge to the replica's tap at ss, -40 C.

The replica cells are also rewritten as soon as SLEEP falls. AWAKE rising starts a pulse of eight clkdlybuf4s50 cells, as long as a cycle's write pulse, that writes the replica through its own word-line driver, so the first read after a sleep takes its SAE from the replica. SLEEP must therefore fall at least 6 ns before the rising edge of the first operation, which a host meets when it releases SLEEP at least one clock period ahead. The wake bench starts with the replica storage nodes at 0 V and releases SLEEP 0.5 ns after a clock edge.
