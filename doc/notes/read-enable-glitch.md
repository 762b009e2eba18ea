# Read enables at the end of a cycle

## Failure

The read enables were an AND of ACTD (ACT delayed through the precharge delay cell), the read operation and SAE_N. At the end of a read ACT falls, SAE follows it within about 0.2 ns, and SAE_N rises again while ACTD is still high. At ss, 1.62 V, -40 C ACT fell at 6.03 ns, SAE at 6.54 ns and ACTD only at 7.07 ns, so the enables rose to full rail for about half a nanosecond. The row was read a second time with its boost (RWL to 0.07 V, RWLB to 1.16 V) and the far dummy RWL undershot to -0.10 V while the precharge had already started.

## Fix

Every read enable (RDENT, RDENB and the replica's RRDEN) is an and4 of ACTD, ACT, SAE_N and the read of its half. ACT falls first at the end of the cycle, so the enables fall with it and stay low while SAE_N rises. The precharge follows ACTD, which falls after ACT, so the enables are always low before the precharge starts.
