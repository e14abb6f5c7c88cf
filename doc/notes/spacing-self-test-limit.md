# Self-test: the limit register at a part's own offset step

## What we saw

The `spacing` bench runs the model's self-test on each mismatch sample, with the offset step measured on that sample and the limit register at its reset value of 33 steps (12 ps over 0.36 ps). In the first run of the ten samples at tt_1v80_27c, with 32-cycle decisions, the steps were 0.225 to 0.263 ps, so the register passed at most 7.4 to 8.7 ps. A map with no error but +12 ps and -12 ps on spacings 3 and 4, read through each sample's sensing path, set `test_fail` in all ten samples (46 and -54 steps on sample 1). A part exactly at the specification's 12 ps is therefore failed.

The bench now reads the step over a 4-cycle window, which gives 0.192 to 0.228 ps on the same samples, about 15% below a whole decision's (see the note on the bench's run time). With those steps the same case set `test_fail` in all ten samples again (54 and -63 steps on sample 1), and the register's limit came to 6.3 to 7.5 ps.

The same case also read 4.1 to 9.6 steps away from the map at its worst, depending on the sample (3.3 to 8.1 with the larger 32-cycle steps). The search removes only the mean of the eight readings, so each triple's own path error (0.4 to 5.3 ps on sample 1) is summed around the ring into the spacing errors.

## Cause

The register counts steps, and its reset value comes from the largest step measured at any corner and at 600 to 800 MHz. A part whose step is smaller reads the same picoseconds as more steps. At a 0.225 ps step and a 33 step limit the self-test fails every part above 7.4 ps, not 12 ps. This is the intended side of the error (an out-of-limit part is never passed), but the margin is large: the `dsc` bench's rows allow steps from 0.22 to 0.34 ps, so the limit in picoseconds moves from 7.3 to 11.2 ps with the part's step at the 0.36 ps basis.

## Fix

Not made here. Two ways are open:

- Set the reset value from the largest step that the `dsc` bench now measures (0.34 ps at most by its rows gives 35 steps), which narrows the gap but keeps it.
- Let the self-test measure the step on the part (two searches on one triple with the offset DAC at both signs) and scale the register, so that the limit is 12 ps on every part.

The path errors need either tighter multiplexer paths or a per-triple correction stored after a first self-test. Until then the self-test's reading of a spacing can be off by several steps.
