# Spacing bench run time

## Bench

The `spacing` bench runs once for each mismatch sample at typical. One script holds three ngspice sessions:

| Session | Deck | What it gives |
|---|---|---|
| Search | ring, bias, eight buffers at code 8, each with 50 fF, its route, a TSPC input and the mux's tap inverter, 4.5 ns from an initial condition | the frequency that a long run at the guessed vctrl will settle to |
| Ring | the same deck: an 11 ns run at code 8, then a 2.4 ns run at each of codes 0, 1, 2, 4 and 15 | vctrl for 800 MHz in band 4, every phase's position against buffer 0, each buffer's delay at the six codes |
| Sensing path | mux, DSC and comparator fed by eight ideal phases | each select line's path error from one run that steps the lines, two 4-cycle decisions at ±5 ps for the gain and offset, three 4-cycle DAC runs for the step |

The phase map, the per-triple offsets and the measured step then go through the model's calibration rounds, the case with ±3 ps of shared offset and the self-test.

## What we saw

A sample took 738 to 870 s of ngspice CPU, against 4 minutes a sample in the plan, so the bench ran outside CI. We ran sample 10 at tt_1v80_27c again with the first bench, each part in its own session (schematic, `SIGNOFF_SEED=10`, the signoff header for that seed): 82 s for the two lock-point runs, 201 s for the 16 code runs, 109 s for the eight path runs, 279 s for the two 32-cycle decisions and 131 s for the three 32-cycle DAC runs, 803 s in all.

## Cuts

Each cut was measured on that sample against the first bench, with the same signoff header:

| Part | Before (s) | After (s) | Change |
|---|---|---|---|
| Lock point | 82 | 56 | a 4.5 ns search run (19 s) predicts the settled frequency, so one long run (38 s) lands within 0.2% |
| Trim tables | 201 | 51 | five 2.4 ns code runs instead of 16, and code 8 from the long run |
| Path errors | 109 | 40 | one run, the select lines stepping every two cycles |
| Decisions | 279 | 35 | 4 cycles of integration instead of 32 |
| DAC step | 131 | 17 | 4 cycles of integration instead of 32 |
| Sample | 803 | 207 | |

The parts after the cut are ngspice's own analysis times in one run of the bench with `rusage` after each transient, and the sample's total is the bench's CPU count, which adds the sessions' set-up. The machine carried six to seven other simulators then. The same bench took 180 s on sample 10 in a quieter hour, and 212 to 292 s a sample in the ten-sample run, whose figures are in the note on the first-cut buffer. Every figure of sample 10 agreed between these runs.

- **Search.** Over 2 to 4.5 ns after the initial condition the ring runs at 0.9960 to 0.9975 of the frequency that it reaches in the long run's window (the 23 long runs of the first bench's ten samples). The search run divides by 0.9965, corrects the guess by the fitted slope and starts the long run there. On sample 10 the long run came out at 799.76 MHz, 0.03% off, where the first bench needed two long runs.
- **Trim tables.** A buffer's trim adds binary groups of current to a base current that starves its ramps, so its delay is d(c) = a + K / (1 + Σ b_i x_i). Codes 0, 1, 2, 4 and 8 give K and each group's x_i for a given a, and code 15 fixes a. On the 80 full tables of the first bench's ten samples (16 codes each), the model from six codes missed the measured delay by at most 0.14 ps (median 0.07 ps). A smooth fit a + K / (g + c) through five codes missed by up to 0.77 ps, as it cannot see the groups' own mismatch. The long run at code 8 follows the code runs' start-up, so its first crossings give code 8's delays.
- **Path errors.** The select line changes 0.45 ns after the last of the old triple's edges, and each line is read in its second cycle. In the first cycle after a change, pa came out 1.0 to 1.2 ps late on every line. In the second, every path error agreed with the single-line runs within 0.02 ps. At a 10 ps step the errors moved by up to 0.2 ps, so the run keeps 5 ps. The sensing session now uses KLU, as the ring decks do.
- **Decisions and DAC.** The reset now ends a cycle before the run, and each reading counts from the A-B held in that cycle. The level that the reset leaves depended on the operating point that ngspice found: 0.07 mV in one session and -1.3 mV in another, on one sample. In a 32-cycle decision that is 0.14 ps, in a 4-cycle one about 1 ps, so the short window needs the held level taken out. On sample 10 the decisions' offset came out at +0.10 ps against -0.04 ps from 32 cycles, and -0.15 ps from 32 cycles in the first bench's combined session.

## What the short window changes

Over a 32-cycle decision the A-B that ±5 ps adds per cycle falls from 3.78 to 2.71 mV, while the DAC's falls by 5%, so a whole decision's gain is an average over a falling slope. A 4-cycle window sees only the start. On sample 10 it read 1.34 mV/ps for the window (10.7 mV/ps scaled to 32 cycles, against 9.57 measured) and a step of 0.208 ps against 0.246 ps. The bench prints these as `window_gain_mv_per_ps`, `window_dac_step_up_ps` and `window_dac_step_down_ps`, in place of the first bench's `gain_mv_per_ps`, `dac_step_up_ps` and `dac_step_down_ps`, and prints `window_cycles`. The model and the self-test use that step, so the self-test's limit in picoseconds (`limit_at_step_ps`) reads about 15% low. The offsets in picoseconds do not depend on the step.

`sense_right_sign` is now the comparator's decision after 4 cycles, where A-B is an eighth of a decision's. It read the wrong sign on samples 7 and 8, where the first bench read the right one on every sample. The offsets come from A-B and do not use the decision. The `sense` bench's row judges the decision at 32 cycles.

## Open

- The step at a 4-cycle window is about 15% below a whole decision's. The product's step needs 32 cycles, which the budget does not hold at the 5 ps step ceiling.
- The DSC's reset level depends on the operating point found, which points to a node that the reset does not set.
- The positions drift by up to 0.5 ps a cycle at the end of the 11 ns run, as the buffers' code filters settle on their own kickback, so sub-picosecond positions would need a longer run.

## Trim tables measured again at every code

### What we saw

The cut above filled ten of each buffer's sixteen trim codes from the six-code model. The spacing row asks for trim tables measured on the sample, so a table that is partly a fit, however close, assumes what the bench is there to measure, and a buffer whose groups interact would be missed.

### Fix

The ring session again runs a 2.4 ns transient at every code, code 8 first, and the model reads the measured table. The six-code model is kept only as a check: the log prints how far it misses the measured table. This adds ten short runs. Samples 1 and 2 at tt_1v80_27c then took 348 and 340 s of ngspice CPU (`signoff sim signoff/quasp.toml spacing --samples 2`), 223 and 225 s of it in the ring runs, so the ten take about 57 CPU minutes against the 40 minute budget (listed in `signoff/pending`). The measured tables moved sample 1's error after trim from 28.22 to 28.24 ps, and the six-code model missed them by 0.11 and 0.09 ps.
