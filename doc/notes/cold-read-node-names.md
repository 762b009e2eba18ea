# Cold read's sense-node names

## Failure

After the sense pair was split into two one-column leaves, the cold read bench stopped before its first figure. Its deck measured `v(xsense.xcolumn$column.st)`, and ngspice took `column.st` as the name of the variable, so every meas of the latch's nodes failed with "no such variable". The slice's pytest copy (tests/test_cold_read_bench.py) showed it at tt.

## Fix

The deck builds each node's name first (`set top_node = xsense.xcolumn{$column}.st`) and measures `v($top_node)`. The bench's tests pass again, and `signoff sim signoff/fendram.toml cold_read --corner ss --samples 2` read 32 bits with no error.
