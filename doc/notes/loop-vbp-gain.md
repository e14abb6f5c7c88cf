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

The cause was in the ring: an off load segment, switched at its sources, loaded the output by an amount that vbp set. The segments are now switched at their gates (see the note on the segment gates), and kp runs from -411 to -817 MHz/V over the six cases of the `model` bench, listed in the note on the counts.
