# Trip level of the retention model

## Failure

The first model put a stored 1's trip where its read current fell to the mean of a fresh dummy 1 and a fresh dummy 0, from the cell's DC read current. At tt, 85 C it predicted a quiet retention of 7.9 ms against 11.1 ms in the slice's retention transient, 29% short, and at ff 11.7 ms against 16.8 ms. The droop was right: the failing 1 in the transient fell by 18.4 mV/ms, and the model's leakage over the AC capacitance gave 19 mV/ms.

Two more attempts moved the error but not its cause. A bitline discharge with the read current against both gate and drain level, with the bitline capacitance fitted to a fresh 1's fall, came to -16% at tt and -30% at ff, because a fresh 1's bitline is close to the rail at ff and the fit was ill-conditioned. Fitting the capacitance to the reference pair's mean fall instead gave -16% and -17%.

## Cause

In the transient, a 1 failed at an SN of about 0.653 V at tt. Cells set by .ic to several levels in the same slice, with the other column of their row at the same level, read with splits 25 to 45 mV lower at the same SN. The read current of the whole word lifts the read word line through its driver, so the split of a column depends on what the other column of the word holds. In the retention transient the other column holds the complement. The pair switch also leaves the reference's dummy-1 side about 40 mV lower than its dummy-0 side at tt, so a 1 and a 0 see different references.

## Fix

The model takes the split against SN directly from the slice: rows 1 to 7 of the top half start at levels from 0.3 to 0.9 V in the tested column, with the complement in the other column, and each is read after a refresh of both dummy rows, as in the transient. A 1 is judged against the column whose reference side holds the dummy 1, and a 0 against the other. The model then predicts 10.5 ms at tt and 13.4 ms at ff against 11.3 ms and 15.1 ms in the transient, errors of 7.1% and 11.6% (signoff sim of the model bench at tt and ff, 85 C, on commit 1bee515).

## Note on the quiet 0

A stored 0 with its WBL parked at VDD rises only until its write device's leakage balances its junction's, about 80 mV above VSS at 85 C at tt and ff, so it never nears the read threshold. Quiet retention at 85 C is set by the 1s, whose junction leakage takes them down by about 19 mV/ms.
