# Spacing after trim with the first-cut phase buffer

## What we saw

The `spacing` bench ran the ten mismatch samples at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 10 -j 2`, schematic, then the model's calibration rounds). Samples 3 and 4 stopped on a singular-matrix warning in their first code run and were run again alone, with signoff's header and netlist for their seeds, once code 8 ran first. Every sample locked within 0.1% of 800 MHz in band 4 after one or two search runs.

| Sample | f (MHz) | Untrimmed (ps) | After trim (ps) | Trims at a stop | +3 ps (ps) | -3 ps (ps) | Worst triple offset (ps) | DSC offset (ps) | Step (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 800.2 | 57.5 | 25.9 | 5 of 7 | 25.9 | 28.3 | 4.39 | -0.96 | 0.225 | 806 |
| 2 | 800.5 | 161.7 | 134.4 | 5 of 7 | 134.4 | 134.4 | 3.82 | -1.18 | 0.251 | 822 |
| 3 | 799.6 | 101.6 | 55.9 | 2 of 7 | 55.9 | 55.9 | 4.46 | -1.26 | 0.257 | 838 |
| 4 | 800.2 | 48.7 | 21.3 | 4 of 7 | 21.3 | 21.3 | 3.22 | -0.42 | 0.263 | 870 |
| 5 | 799.8 | 41.4 | 15.7 | 5 of 7 | 15.7 | 15.7 | 2.93 | -1.75 | 0.255 | 745 |
| 6 | 800.2 | 83.8 | 42.3 | 4 of 7 | 42.3 | 42.3 | 4.38 | -1.00 | 0.250 | 738 |
| 7 | 799.6 | 137.5 | 90.2 | 4 of 7 | 90.2 | 90.2 | 5.32 | -3.38 | 0.238 | 833 |
| 8 | 800.6 | 62.5 | 38.0 | 3 of 7 | 36.8 | 36.8 | 3.54 | -2.08 | 0.258 | 803 |
| 9 | 800.1 | 54.6 | 31.7 | 3 of 7 | 31.7 | 31.7 | 4.21 | -0.85 | 0.232 | 750 |
| 10 | 800.3 | 36.9 | 13.4 | 2 of 7 | 13.4 | 13.4 | 5.14 | -1.24 | 0.245 | 807 |

"Trims at a stop" counts trims 1 to 7 that reached code 0 or 15 while watched. The ±3 ps columns are the same samples with that shared offset added to the sensing path. The DSC offset is the decisions' offset less the path error of the line they used, referred from A-B. The step is the mean of the offset DAC's up and down steps at 800 MHz.

No sample meets the specification's 12 ps after trim, and every sample has trims at an end stop and sets `cal_fail`. The ±3 ps shared-offset case (R2) changes little, because the end stops, not the offset, set the worst spacing.

## Cause

The phase positions at code 8 spread by tens of picoseconds against buffer 0, and sample 2 put ph1 162 ps early, next to ph0. On sample 1 the trim moves each phase by +24 to +37 ps at code 0 and -15 to -21 ps at code 15 (lsb 2.6 to 3.9 ps; the least lsb over the ten samples was 2.47 ps), so it cannot reach. Buffer 0 is the reference and is never trimmed, so when buffer 0 itself is slow every other phase must be delayed, and the short side of the trim runs out first. This is the delay spread of the first-cut converter in the note on buffer mismatch.

The sensing path adds its own share. Each select line's three paths put a T1-T2 error on its triple, from 1.4 to 5.6 ps on the worst line of each sample. The closure triple nulls only their mean, so with every trim in range the spacings would still settle at s_(k-1) - s_k = -(o_k - mean o), a bend of a few picoseconds around the ring. The DSC's own offset, referred from A-B, was -3.4 to -0.4 ps. The comparator's latch offset does not show in A-B and is not in these figures. It is shared by every triple, so the closure servo takes it out with the rest of the mean.

## Fix

None in this bench. The spacing rows wait for the rebuilt phase buffer, whose duty-cycle loop reached 0.7 to 3.8 ps of delay sigma in sampled decks, and for multiplexer paths matched to about 0.5 ps. The bench then runs unchanged.
