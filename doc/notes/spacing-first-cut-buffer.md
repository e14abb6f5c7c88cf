# Spacing after trim with the first-cut phase buffer

## What we saw

The `spacing` bench ran the ten mismatch samples at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 10 -j 1`, schematic, then the model's calibration rounds), with the cut decks of the note on the bench's run time. Every sample locked within 0.1% of 800 MHz in band 4 after one search run and one long run.

| Sample | f (MHz) | Untrimmed (ps) | After trim (ps) | Trims at a stop | +3 ps (ps) | -3 ps (ps) | Worst triple offset (ps) | DSC offset (ps) | Step (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 799.8 | 57.5 | 28.2 | 4 of 7 | 25.8 | 28.2 | 4.55 | -0.78 | 0.192 | 214 |
| 2 | 800.7 | 161.5 | 134.2 | 5 of 7 | 134.2 | 134.2 | 3.84 | -1.20 | 0.228 | 212 |
| 3 | 799.6 | 101.6 | 55.9 | 2 of 7 | 55.9 | 55.9 | 3.81 | -0.59 | 0.217 | 212 |
| 4 | 800.5 | 48.9 | 21.4 | 4 of 7 | 21.4 | 21.4 | 2.72 | 0.09 | 0.224 | 215 |
| 5 | 799.4 | 41.8 | 16.1 | 5 of 7 | 16.1 | 16.1 | 2.71 | -1.52 | 0.217 | 277 |
| 6 | 800.4 | 83.7 | 42.2 | 4 of 7 | 42.2 | 42.2 | 4.10 | -0.70 | 0.214 | 259 |
| 7 | 799.9 | 137.1 | 89.7 | 4 of 7 | 89.7 | 89.7 | 4.82 | -2.88 | 0.197 | 273 |
| 8 | 800.4 | 62.3 | 36.8 | 2 of 7 | 36.8 | 36.8 | 3.94 | -1.67 | 0.211 | 247 |
| 9 | 800.1 | 54.6 | 31.7 | 3 of 7 | 31.7 | 31.7 | 3.74 | -0.38 | 0.195 | 243 |
| 10 | 799.8 | 36.8 | 13.3 | 2 of 7 | 13.3 | 13.3 | 4.88 | -0.98 | 0.208 | 292 |

"Trims at a stop" counts trims 1 to 7 that reached code 0 or 15 while watched. The ±3 ps columns are the same samples with that shared offset added to the sensing path. The DSC offset is the 4-cycle decisions' offset less the path error of the line they used, referred from A-B. The step is the mean of the offset DAC's up and down steps at 800 MHz over a 4-cycle window, which reads about 15% below a whole decision's. The CPU time rose from 212 to 292 s over the run as the machine's load rose, and sample 10 took 180 s alone with the same decks.

No sample meets the specification's 12 ps after trim, and every sample has trims at an end stop and sets `cal_fail`. The ±3 ps shared-offset case (R2) changes little, because the end stops, not the offset, set the worst spacing. Against the 16-code bench, the untrimmed figure of every sample moved by at most 0.4 ps and the figure after trim by up to 2.3 ps (sample 1), where the trims and the offset servo settle on different codes around the same end stops.

## Cause

The phase positions at code 8 spread by tens of picoseconds against buffer 0, and sample 2 put ph1 162 ps early, next to ph0. On sample 1 the trim moves each phase by +24 to +37 ps at code 0 and -15 to -21 ps at code 15 (lsb 2.6 to 3.9 ps; the least lsb over the ten samples was 2.47 ps), so it cannot reach. Buffer 0 is the reference and is never trimmed, so when buffer 0 itself is slow every other phase must be delayed, and the short side of the trim runs out first. This is the delay spread of the first-cut converter in the note on buffer mismatch.

The sensing path adds its own share. Each select line's three paths put a T1-T2 error on its triple, from 1.4 to 5.6 ps on the worst line of each sample. The closure triple nulls only their mean, so with every trim in range the spacings would still settle at s_(k-1) - s_k = -(o_k - mean o), a bend of a few picoseconds around the ring. The DSC's own offset, referred from A-B, was -2.9 to +0.1 ps. The comparator's latch offset does not show in A-B and is not in these figures. It is shared by every triple, so the closure servo takes it out with the rest of the mean.

## Trim reach

The bench now prints each trim's reach from the reset code. On samples 1 and 2 at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 2`, commit c81803e, buffer of df43713) code 0 moved buffers 1 to 7 by 26.8 to 41.9 ps late and code 15 by 15.9 to 24.0 ps early, from code 8. The early side reaches 0.57 to 0.63 of the late side, as the trim's inverse current law puts more of the range below the reset code. Every sample still ran trims into their end stops, with and without the ±3 ps of shared offset.

## Fix

None in this bench. The spacing rows wait for the rebuilt phase buffer, whose duty-cycle loop reached 0.7 to 3.8 ps of delay sigma in sampled decks, and for multiplexer paths matched to about 0.5 ps. The bench then runs unchanged.
