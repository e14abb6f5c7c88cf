# Band segments switched at their gates

## What we saw

The loop fits gave the ring a gain on vbp, with vbn held, that changed sign with the band: about -470 MHz/V in band 3 at tt_1v80_27c, but +36 MHz/V in band 1 at tt_1v80_27c with 75 MHz and +364 MHz/V in band 0 at ff_1v89_m40c with 75 MHz (see the note on the ring's gain on vbp). The damping follows that gain, so the loop was unstable in those bands.

## Cause

Each load segment of the first cut had a pfet switch in series with its sources. In an off segment that source node floats. The segment's bias device, with its gate on vbp, charged the node from the output on every rising swing and handed the charge back through the segment's diode on the falling swing, so an off segment loaded the output by an amount that vbp set. A lower vbp made that load larger and slowed the ring, which cancels the wanted gain. Bands 0 and 1 have the most off segments.

We confirmed it with held-vbn runs of a four-stage ring at the old fit's lock points (schematic, ff_1v89_m40c, band 0, vbp stepped 25 mV either side):

| Delay cell | Gain on vbp |
|---|---|
| first cut | +248 MHz/V with the tail segments removed, positive as in the fit |
| load segments removed | -985 MHz/V |
| every segment removed | -799 MHz/V |
| load segments switched at their gates | -627 MHz/V |

## Fix

A band segment is now switched at its gates, with its sources on vdd. The bias device's gate takes vbp through a transmission gate and is pulled to vdd when the segment is off. The diode's gate takes the output through a transmission gate and is pulled to vdd when off. An off segment then has no floating node and no device that follows vbp. The bias generator's replica, vbp and pump legs are switched the same way, so they still copy the stage.

With the gate-switched cell the held-vbn runs gave -683 MHz/V in band 1 at tt_1v80_27c and -627 and -872 MHz/V in bands 0 and 1 at ff_1v89_m40c. The `vco` bench rows stay met at the three corners and both temperature ends (schematic, `signoff sim signoff/quasp.toml vco` at each corner): 577 MHz is the highest low end (ff_1v89_m40c, 105 C), 965 MHz the lowest high end (ss_1v71_105c, -40 C) and 61% the least overlap.

The diode segments have since moved to source switches, because their gate switches lagged and clipped the gate's swing at large swing (see the note on the diode segments' switches).
