# Model: calibration held in a neighbour dither

## What we saw

The known-answer case of the calibration model (no mismatch, a 2 ps shared offset, the closure servo off) should settle at spacing errors of (k - 3.5) x 2 ps, a ramp of ±7 ps. With a 2.5 ps trim LSB and a noiseless comparator, `quasp.model.calibrate` settled instead into a four-round cycle with trims (8, 9, 9, 11, 11, 11, 9, 9) and mean spacings of -1.25 to +2.5 ps. The same cycle appeared for LSBs of 2.0 to 4.0 ps, and from trims started near the ramp it found another cycle. The worst spacing error in these cycles was 2 LSB (5 ps at 2.5 ps).

## Cause

A trim step moves its own triple's T1 - T2 by 2 LSB and each neighbour's by 1 LSB. Neighbouring trims then stepped against each other every other round, so each accumulator saw decisions of alternating sign and never reached ±2. The decision filter's dead band holds any such pattern, wherever the slow, ring-wide part of the error lies. A noiseless comparator never leaves it.

## Fix

The model's sensor now has an optional input-referred noise, drawn from a seeded generator for each decision (`Sensor.noise_ps`). With 2 ps rms the same case (`calibrate`, 600 rounds to settle and 600 watched, seeds 1 to 3) gives end spacings of -6.75 to -7.02 ps and +6.61 to +7.08 ps, and every mean spacing lies within 0.45 ps of the ramp. With the servo on, every mean spacing stays within 0.35 ps of zero. The known-answer test uses the noisy sensor. The noiseless model stays the reference for the logic bench, which compares decisions one at a time. The spacing bench should run with the comparator's measured noise, because the worst error of the noiseless dither (2 LSB) is not the part's.
