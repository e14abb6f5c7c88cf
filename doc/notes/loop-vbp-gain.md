# The ring's gain on vbp changes sign with the band

## What we saw

The loop's damping comes from the proportional pump alone: its charge on vbp, through the bias generator's output resistance, moves the ring by kp, the ring's gain on vbp with vbn held. The fits of the `model` bench (schematic, lock band from the search, vbn and vbp held 25 mV either side of the lock point) gave these gains.

| Corner | Reference | Lock band | kp (MHz/V) | Tracked gain on vctrl (MHz/V) |
|---|---|---|---|---|
| tt_1v80_27c | 100 MHz | 3 | -471 | -1779 |
| ss_1v71_105c | 100 MHz | 6 | -778 | -1651 |
| ff_1v89_m40c | 100 MHz | 1 | -39 | -1978 |
| tt_1v80_27c | 75 MHz | 1 | +36 | -1408 |
| ss_1v71_105c | 75 MHz | 3 | -320 | -1315 |
| ff_1v89_m40c | 75 MHz | 0 | +364 | -1553 |

A sweep of vbp at ff_1v89_m40c in band 1, vbn held at its lock value, gave 827, 808, 802, 803 and 813 MHz at -100, -50, 0, +50 and +100 mV from the lock point: the frequency has its minimum there. The tracked gain on vctrl, which sets the natural frequency, keeps its sign and size in every case.

## Cause

Not traced to the device level yet. The sign follows the band: negative in bands 3 and 6, near zero or positive in bands 0 and 1, where the loads carry fewer segments. A likely cause is that in the narrow loads a change of vbp moves the stage's swing and its load resistance by amounts that cancel near the lock point. Whatever the mechanism, the damping goes with kp, so it is near zero at ff_1v89_m40c with 100 MHz and negative, an unstable loop, in bands 0 and 1 at 75 MHz.

## Fix

None within the loop's counts and C2: a damping that follows kp cannot be held near 1.25 when kp runs from -778 to +364 MHz/V. The counts are set for the cases with a usable kp (see the counts note), and the cases with the lock in bands 0 and 1 stay open. The ring needs a load whose frequency falls monotonically with vbp in every band, or the proportional charge must reach the ring by a path whose gain keeps its sign, for example vbn.
