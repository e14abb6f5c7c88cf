# Self-test: the limit register at a part's own offset step

## What we saw

The `spacing` bench runs the model's self-test on each mismatch sample, with the offset step measured on that sample and the limit register at its reset value of 33 steps (12 ps over 0.36 ps). In the first run of the ten samples at tt_1v80_27c, with 32-cycle decisions, the steps were 0.225 to 0.263 ps, so the register passed at most 7.4 to 8.7 ps. A map with no error but +12 ps and -12 ps on spacings 3 and 4, read through each sample's sensing path, set `test_fail` in all ten samples (46 and -54 steps on sample 1). A part exactly at the specification's 12 ps is therefore failed.

The bench now reads the step over a 4-cycle window, which gives 0.192 to 0.228 ps on the same samples, about 15% below a whole decision's (see the note on the bench's run time). With those steps the same case set `test_fail` in all ten samples again (54 and -63 steps on sample 1), and the register's limit came to 6.3 to 7.5 ps.

The same case also read 4.1 to 9.6 steps away from the map at its worst, depending on the sample (3.3 to 8.1 with the larger 32-cycle steps). The search removes only the mean of the eight readings, so each triple's own path error (0.4 to 5.3 ps on sample 1) is summed around the ring into the spacing errors.

## Cause

The register counts steps, and its reset value comes from the largest step measured at any corner and at 600 to 800 MHz. A part whose step is smaller reads the same picoseconds as more steps. At a 0.225 ps step and a 33 step limit the self-test fails every part above 7.4 ps, not 12 ps. This is the intended side of the error (an out-of-limit part is never passed), but the margin is large: the `dsc` bench's rows allow steps from 0.22 to 0.34 ps, so the limit in picoseconds moves from 7.3 to 11.2 ps with the part's step at the 0.36 ps basis.

## Fix

The register's reset value now comes from the steps that the `dsc` bench measured at every corner and at 600 and 800 MHz (schematic DSC with the drawn comparator's extraction, `signoff sim signoff/quasp.toml dsc --corner CORNER` at commit df43713). The largest is 0.3623 ps at ff_1v89_m40c and 600 MHz, which gives 33 steps, the value the logic already held. The model carries the six steps and the reset value, the logic bench takes its step from them, and a unit test checks `LIMIT_RESET` in the RTL against the model.

At 800 MHz alone the largest step is 0.2776 ps (ff_1v89_m40c), so the `spacing` bench writes 43. It now reads the step over a whole decision, and on samples 1 and 2 at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 2`, commit c81803e) it gave:

| Sample | Step (ps) | 43 steps in ps | +12/-12 ps read (steps) | `test_fail` | Worst disagreement (steps) |
|---|---|---|---|---|---|
| 1 | 0.2276 | 9.79 | 46, -53 | 1 | 7.3 |
| 2 | 0.2535 | 10.90 | 52, -51 | 1 | 5.6 |

The case is the one above: +12 and -12 ps on spacings 3 and 4 of a map with no other error, read through the sample's own sensing path. The part at 12 ps still fails on both samples, since their steps are 9 to 18% below the largest at 800 MHz and the path errors add several steps. So the gap narrows but stays. A self-test that measured the part's own step (two searches on one triple with the offset DAC at both signs) and scaled the register would close it. The path errors need tighter multiplexer paths or a stored per-triple correction.
