# Trim step at the lock point

## Bench

The `trimstep` bench now runs the buffers where the product runs them. Its deck (`benches/trimstep.spice`) is the ring with its bias generator and its eight phase buffers, each loaded with the PHY's 50 fF, a TSPC stage and its mux tap, at the band and vctrl that the loop fit's search finds at the corner for 800 MHz from a 100 MHz reference. Two runs hold buffer k at code k and at code 8+k, and a third steps each buffer once between the reset code and the code below, with the trim bits 300 ps apart. Before this, the bench drove one buffer from pulse sources at band 3 and 0.75 V at every corner.

## What we saw

`signoff sim signoff/quasp.toml trimstep --corner CORNER` on commit eb26206 (schematic, the first-cut buffer with its trim reference from the band-switched copy of the ring tail) gave:

| Figure (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Lock point | band 4, 0.8360 V | band 7, 0.7420 V | band 1, 0.8486 V |
| Ring in the bench's deck | 801.06 MHz | 801.26 MHz | 800.70 MHz |
| Mean step (2 to 3 ps) | 3.416 ps, not met | 3.280 ps, not met | 2.648 ps |
| DNL (at most 0.5 lsb) | 0.426 lsb | 0.444 lsb | 0.434 lsb |
| From code 8, later at code 0 and earlier at code 15 | 32.17 and 19.07 ps | 31.08 and 18.12 ps | 25.00 and 14.73 ps |
| Worst move past the old and new positions (at most 2.7 ps) | 1.312 ps | 1.706 ps | 0.912 ps |

- The step falls along the code range, from 4.87 ps at code 0 to 2.36 ps at code 15 at typical, so code 8 reaches 32 ps late but only 19 ps early.
- The worst move comes from the step from 7 to 8 with the falling bits first, which passes through code 0, at every corner. Its two runs, half a period apart and in the two TSPC cycles, differ by at most 0.04 ps; the smaller moves differ by up to 0.17 ps.
- Before its step, each buffer read the static table's delay at its code within 0.1 lsb, though the table takes each code from another buffer.

The CI run of 2ec440c, with the pulse-driven bench and the buffer's earlier trim reference, gave steps of 2.73, 3.62 and 1.95 ps at the three corners.

## Cause

The trim current follows the ring's tail current through the band-switched reference, so the step stays within 2.65 to 3.42 ps over the three lock points. Its level, 9 to 14% above 3 ps at the typical and slow lock points, is set by the starved ramp's load over the trim's unit current. The DNL comes from the trim law: the starve current is 32 units plus the code, so the delay follows 1/(32 + code) and the first steps are twice the last.

## Fix

None in the bench. The step, the law and the reset code belong to the buffer. The bench takes its reset code from the model's `TRIM_RESET` and steps around it, so a rebuilt buffer with a new reset code runs in it unchanged.
