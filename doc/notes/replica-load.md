# Replica bitline load

## Failure

The replica bitline carried a hand copy of 16 devices from fendram_bitline_pair and fendram_sense_column: the RBL precharge, an open pair switch and its partner's precharge, the isolation pair, one side of the latch, the header, the sense precharge and one low-threshold inverter. Nothing pointed back to the leaves, so a resized sense or bitline device would have left the replica's load stale and moved sense enable away from a real read.

## Fix

The replica now instantiates fendram_bitline_pair and fendram_sense_column on RBLR. The pair switch is held open, the WBL drivers are parked, and the sense column has its isolation passing, its tail and header off and its output stage holding, with its far input at VDD. Both precharges take ACTD, because the replica is read in every cycle. Two details now follow a real data RBL where the copy did not: the sense precharge and equaliser end with ACTD where the copy kept them off, and the latch nfet on RBLR's side has the far node on its gate, so the tail node loads RBLR before sense enable. The leaves add 52 devices to the replica, most of them WBL drivers and output stage that never switch.

## Check

`signoff sim signoff/fendram.toml access --corner ss -j 1` on commit 280c06f gave t_clk_q_ns of 5.5053 at -40 C and 5.1752 at 85 C, with all 112 bits correct at both temperatures.
