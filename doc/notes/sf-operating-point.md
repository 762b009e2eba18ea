# Operating point at sf

## Failure

Every whole-macro run at sf, -40 C started from a false operating point and cost several CPU-minutes more than the same run at ss. The wake bench took 575 s of CPU at sf against 129 s at ss (runs of commit af99b08, `signoff sim signoff/fendram.toml wake`).

An `op` of the wake deck at sf, -40 C showed the cause. Newton's method from zero failed, dynamic gmin stepping failed, and true gmin stepping then converged on the symmetric solution of a CMOS circuit, in which the gates sit near their switching points. The clock buffer's output was at 0.76 V with its input at 0 V, ACT at 0.74 V, and the macro drew 0.99 A from VDD. The transient recovered from that state, but only after many short steps.

## Attempt

With `gminsteps=0` in the configuration's options, a failed Newton solve goes to source stepping and then to ngspice's transient operating point, a ramp of the sources from zero. On the wake deck source stepping failed as well, and an `op` (which ignores the deck's initial conditions) then found the idle state in 64 s: CLK, the gated clock and ACT below 0.2 mV and 0.28 mA from VDD. In the transient, which holds the deck's initial conditions on the replica's storage nodes, the transient operating point had not finished after 30 minutes, and the wake run at sf timed out. The split run at sf took 806 s of CPU with the option and 850 s without it, so the false operating point costs little where no node is held. The option was taken out again.

## Status before the repair

Not fixed. The decks that hold nodes with initial conditions (wake and clear) pay most at sf: 575 s and 600 s of CPU, against 129 s and 150 s at ss.

## Repair

Every whole-macro deck now ramps VDD from 0 V and starts its transient with `uic` (power-up-ramp.md), so no operating point is solved at any corner. The wake deck at sf took 99 s of CPU and the clear deck 92 s, against 575 s and 600 s (`signoff sim` on the working tree after commit 6f90e06).
