# PFD reset delay biased from the pump unit

## What we saw

The gate-delay reset loop gave 156 to 240 ps over the three corners but 271 ps at slow process, -40 C and 1.71 V, above the 150 to 250 ps window. Slow and cold is its slowest case and fast and cold its fastest, and the ratio of 1.73 between them is wider than the window allows, so no sizing of gates alone can hold both.

## Cause

Every edge in the loop is a gate delay, and gate delays follow the process and the supply. The loop has no part whose delay stays fixed over the corners.

## Fix

One part of the reset loop is now a ramp set by a current that does not move with the corner. The bias generator's pump leg is band-trimmed with the ring, so in lock one pump unit (nfet_01v8 W=0.8 L=2 on vcp) carries 2.20 to 2.26 uA at all five cases we ran: tt_1v80_27c, ss_1v71_105c, ff_1v89_m40c, ss at -40 C and 1.71 V, and ff at 105 C and 1.71 V (operating point of `qsp_bias` at each case's lock band and vctrl). A device on vbn does not serve. Its current per micron spans 5.5 to 11.9 uA over the same cases, because the band changes the number of tail units.

- `qsp_pfd` has a `vcp` port. One unit on vcp feeds a pmos mirror, which puts 35 uA into a small nmos diode. A 0.9 pF gate capacitor holds that diode's node while the detector switches.
- The reset detector's pull-down stacks now sit below a starving nfet, 7 times the diode, next to `rstb`. The ramp on `rstb` takes 55 to 75 ps and is slightly shorter at slow and cold, where the gates are slowest.
- With the ramp in the loop, the rest of it was made faster. The `rst` driver went from W = 1.2 to 6 um, the latch reset nfets from 6 to 3 um and the detector's switches from 3 to 1.5 um. The gate part of the pulse is now 101 ps at ff and 175 ps at ss and -40 C.

We found the lock points for the development decks with short ring runs of our own. The `frontend` bench now takes its lock point from the loop fit's search at each corner and runs the bias generator in its PFD, pump and preset decks, so vcp is the one the loop sees.

## Results

Reset pulse with coincident inputs, from the `frontend` bench (`signoff sim signoff/quasp.toml frontend`, schematic), each at the lock band and vctrl that the loop fit's search finds there:

| Case | Lock band | Lock vctrl | Reset pulse |
|---|---|---|---|
| tt_1v80_27c | 3 | 0.791 V | 201.3 ps |
| tt, -40 C | 4 | 0.781 V | 197.7 ps |
| ss_1v71_105c | 6 | 0.774 V | 236.3 ps |
| ff_1v89_m40c | 1 | 0.854 V | 168.8 ps |
| ss, -40 C, 1.71 V | 7 | 0.649 V | 229.9 ps |
| ff, 105 C, 1.71 V | 1 | 0.755 V | 197.7 ps |

The margins are now 19 ps at ff_1v89_m40c and 14 ps at ss_1v71_105c. The slow and cold crossing is kept as its own row, `pfd_reset_cold`. In every case the widths still follow the phase difference within 10% at 20, 50 and 200 ps of either sign, within 0.6 ps at tt_1v80_27c.
