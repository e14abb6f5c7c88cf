# PFD reset pulse over the corners

## Problem

The first PFD had a NOR of the two latch outputs followed by two long-channel inverters as its reset delay. The `frontend` bench read a reset pulse of 440 ps at tt_1v80_27c, 572 ps at ss_1v71_105c and 338 ps at ff_1v89_m40c. That is too long everywhere, and the spread of 1.69 between ss and ff is wider than the 150 to 250 ps window allows (1.67).

## Cause

We timed every stage of the reset loop at the three corners. Edges pulled down by NMOS devices spread by about 2 between ss and ff, and the series PMOS pull-up of the NOR by about 1.45. A single PMOS pull-up with full gate drive spreads by only 1.2 to 1.35. A pfet_01v8_lvt stack was worse (1.76), so it was dropped.

## Fix

- The reset detector is now an AOI gate on `au` and `ad` (the inverted latch outputs). Its stacked pull-downs are wide, and each input drives a swapped copy of the stack so both latches see the same load.
- The pulse is set mostly by the rising edge of `rst` (one PMOS, W = 1.2 um) and by the latch clear edge (W = 6 um pull-up). The latch pull-downs in the loop are wide so they add little.
- The result is 194 ps at tt, 240 ps at ss and 156 ps at ff. The spread is still about 1.53, so the margins are 6 ps at ff and 10 ps at ss. A further change to the loop must be checked at both ends.

## Crossings

We also ran the `frontend` bench at slow process and -40 C with 1.71 V, and at fast process and 105 C with 1.71 V. The fast and hot case gives 181 ps. The slow and cold case gives 271 ps, which misses the 250 ps limit, because slow and cold is the slowest case for this loop and fast and cold (156 ps) is the fastest. The ratio of 1.73 between them is wider than the window allows, so no resizing of the gate loop can hold both. A fix needed a part of the loop whose delay does not follow the gates, as described in the later note "PFD reset delay biased from the pump unit".
