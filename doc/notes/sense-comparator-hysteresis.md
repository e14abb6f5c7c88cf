# Sense: comparator hysteresis from the hold latch

## Cause

In the first comparator the hold latch's NAND gates loaded the latch nodes directly. The side that had to flip the hold latch carried more Miller charge than the other, so the latch favoured the last decision. A standalone comparator deck at tt_1v80_27c (steps of +-4, 2, 1 and 0.5 mV at the inputs, one decision every 5 ns) decided +2 mV wrongly after a -4 mV decision, although the preamplifier output showed +15 mV.

## Fix

Two equal inverters now isolate the latch nodes from a NOR hold latch, and the cross-coupled devices were made larger (4 by 0.3 um) with a higher preamplifier gain (80 kOhm loads). The same deck then decided every step down to 0.5 mV correctly at 0.75 V and 1.0 V common level. With mismatch, four samples showed offsets of 1 to 2 mV, about 0.3 ps of T1-T2.
