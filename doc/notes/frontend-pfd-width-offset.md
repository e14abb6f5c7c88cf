# PFD up and down width offset

## Problem

With the pump as its load, the PFD failed `pfd_gain_ok` at tt_1v80_27c. An offset of +20 ps gave an up-minus-down width of 22.1 ps and -20 ps gave -24.4 ps, more than the 10% allowed.

## Cause

Three effects added up, each found by timing the internal nodes of the `frontend` PFD deck.

- `up` and `upb` drive PMOS switch gates in the pump and `dn` and `dnb` drive NMOS gates. The unequal load gave about -2 ps at zero offset.
- The series NOR that first detected both outputs loaded `qbu` and `qbd` differently (2.4 ps).
- The latch output that fell last had not settled to ground when reset arrived. It therefore cleared a little earlier, so the leading output came out wider than the input offset (up to 8 ps at 200 ps).

## Fix

- Each pump control line carries a dummy gate of the other device type (W = 0.7 um, set for zero offset at tt).
- The reset detector uses swapped stacks, so the two latches see equal loads.
- The latch pull-downs are 2 um wide and the clear pull-ups 6 um, so the outputs settle early and clear with a steep edge.

The worst error is now 1.2 ps at +-20 ps over the three corners.
