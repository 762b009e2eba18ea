# Replica row

## Design

The replica bitline is loaded like a data RBL and is discharged by five ordinary cells, so it trips when a data 1 has pulled its RBL about a fifth as far. For that ratio to hold at every corner, the replica's cells must hold the same level as a data 1 and its read word line must fall with the data rows.

## Failure

In a whole-macro probe at ss, 1.62 V, -40 C of the first reworked netlist, the replica's RWL fell 0.23 to 0.30 ns ahead of the data rows' and the replica tripped before the data RWL had fallen. Its row carried five cells and no wire where a data row carries 16 cells and the strap, and its read enable drove one decode gate where a half's drives nine and 10 fF of wire. The replica cells were also written through a buf_2 straight from the pulse, without the decoder's delay or a clear that waits for the word line, so they held 0.73 V against 0.58 V for a data 1.

## Fix

The replica row now has the decode gate and the read and write word-line drivers of a data row (fendram_decoder_read and fendram_decoder_write), 11 more cells that hold 0 and only load its word lines, the row's estimated wire (20 fF on RWLR, 13 fF on RWLBR and WWLR) and 45 fF on RRDEN for the other decode inputs and the wire of a half's read enable. RRDEN comes from an and4_4, the gate that drives RDENT and RDENB. The replica's clear ends three clkdlybuf4s50 cells after its own WWL has risen, as the array's does after the dummy WWL (clear-window.md). In a probe at ss, -40 C with the row's cells, drivers and clear in place, but before the load on RRDEN was added, a data 1 held 0.72 to 0.74 V, a dummy 1 0.71 V and a replica cell 0.74 to 0.76 V, and the replica's RWL still fell 0.23 ns ahead of the data rows'.
