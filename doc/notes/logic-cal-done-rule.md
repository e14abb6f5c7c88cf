# cal_done rose while the offset servo was still moving

## What we saw

The first rule set `cal_done` once every trim and the offset had stepped in both directions at least once. In the model's calibration of the bench's mismatch map (positions 0, 4, -5.5, 6, -3, 7.5, -6.5 and 2 ps, a 2.5 ps LSB, a 0.36 ps offset step and a -1.5 ps shared offset), that happened at round 11 with the offset at +2 steps. The offset then went on to +7 by round 24, and the trims next to the closure moved with it.

## Cause

The offset stepped down once early, while the trims were still far from balance, which counted as a reversal. A target that reversed once can still be walking, and the closure servo is slow because each of its steps needs two rounds.

## Fix

A target now counts as settled only while its latest step went against the step before it, and `cal_done` is set when all eight targets are settled at the same time. It then stays set until the calibration restarts. On the same model run this gives round 31, with the offset at +7 and dithering between +6 and +7. The `calibration_converges` case uses this map and checks `cal_done` against the same rule applied to the model's decisions.
