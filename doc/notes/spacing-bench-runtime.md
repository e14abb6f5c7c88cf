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

## Whole decisions, the lock search and one starting state

### What changed

- **Decisions.** The two decisions and the two DAC runs now take the sense bench's schedule (`sense.schedule`): select and reset at e0, the run two cycles later, 16 + 16 cycles with the swap between, and the latch a cycle after the stop. The select line falls at the latch, as the sequencer's does. The step is the mean of both signs, from the DAC runs at +127 and -127 alone. The run at code zero only split the step into its up and down halves, and the mean of the halves is the same figure. The DAC runs end at the latch, as the `dsc` bench's do.
- **Held phases.** A phase that a run holds low now has its first edge a second out, so its source sets no breakpoints.
- **Lock point.** The model's band search picks the band from this deck's 4.5 ns runs at the preset vctrl (the preset from the fit's own deck), and search runs step vctrl from the kept band's run until one predicts 800 MHz within 0.1%. The long run then runs alone, and the fifteen code runs start only once it has landed within 0.2%.
- **Code runs.** Every code, the reset code included, runs in one session from the long run's operating point as nodesets (note on the code runs' starting state). The search runs start from the previous run's levels in the same band.

### Cost

Samples 1 and 2 at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 2 -j 1`, schematic with the extracted comparator, commit c81803e, whose buffer is that of df43713) took 598 and 623 s of ngspice CPU by the bench's `rusage` count. The bench before these changes took 371 and 416 s on the same samples on the same machine (commit df43713). The machine carried three to seven other simulators throughout.

| Part | Sample 1 (s) | Sample 2 (s) |
|---|---|---|
| Preset and band search (three 4.5 ns runs) | 61.1 | 72.2 |
| Search runs (two of 4.5 ns) | 28.6 | 38.1 |
| Long run | 38.3 | 37.9 |
| Sixteen code runs | 130.8 | 137.9 |
| Sensing session | 339.1 | 337.2 |
| Sample | 597.9 | 623.3 |

By its files' times the sensing session spent 57 and 49 s on the path run, 225 and 230 s on the two decisions together and 58 and 59 s on the two DAC runs (samples 1 and 2). A decision is 48.9 ns at the 5 ps step ceiling. ngspice's `rusage` gave 11,255 time points and 38,000 Newton iterations for one, and three quarters of its time in loading the devices. A tighter truncation error (`trtol=1`) with a 20 or 50 ps ceiling took the same number of time points and moved A-B by 0.8 to 1.0 mV, so the ceiling is not what sets the step. A whole decision costs about five times the four-cycle window that it replaces (23 to 31 s under the same load).

The fit's `LockPoint` on sample 1's netlist took 104.8 CPU s (band 4, 0.8432 V, the same band). Its vctrl lies about 0.2% in frequency from the spacing deck's lock point, so a search run in this deck would still be needed before the long run, and the two together cost about what the bench's own band search and search runs cost (90 to 132 s on that sample in two runs). The bench keeps its own search, which measures the bands on its own loads.

### What moved

| Figure | Sample 1 before | Sample 1 after | Sample 2 before | Sample 2 after |
|---|---|---|---|---|
| Offset step (ps) | 0.1977 up, 0.2015 down (4 cycles) | 0.2276 | 0.2277 up, 0.2099 down (4 cycles) | 0.2535 |
| Gain (mV/ps) | 1.341 (4 cycles) | 9.165 | 1.414 (4 cycles) | 9.646 |
| Own offset of the decisions (ps) | -1.088 | -0.936 | -1.272 | -1.162 |
| Long run (MHz) | 799.93 | 800.19 | 799.11 | 799.26 |
| Untrimmed (ps) | 39.17 | 39.37 | 68.60 | 68.55 |
| After trim (ps) | 10.71 | 10.93 | 21.13 | 21.11 |

The long runs landed at another vctrl than before (0.84345 against 0.84356 V, 0.84626 against 0.84634 V), which moves the positions by up to 0.3 ps. The nodesets moved the code runs' first delays of buffers 3, 4 and 5 by about 3 ps at every code, and their tables by 0.1 ps at most. The decisions read the right sign on both samples.

Taking the held phases' breakpoints out took the time points of one decision from 12,414 to 11,255 and moved its A-B from 14.24 to 13.47 mV (sample 2's sensing deck run by hand with its +2.5 ps decision alone, about 0.08 ps at its gain). That is the size of the reading's dependence on the time grid at the 5 ps ceiling.

With the sense bench's reset, held from e0 until the run, A-B read under 1 µV just before the run in seven of the eight runs. In the eighth (sample 2, code +127) the operating point had found the DSC's run flop high, so the offset current flowed against the reset from the start: A-B began at 10.96 mV, was still 2.28 mV when the run started and read 307.48 mV at the latch against -310.75 mV at code -127. The flop holds either state at DC. The deck now sets its master and slave nodes to the reset's state (run and swap low) as nodesets, and the same run then held 0 in reset and read 310.50 mV, which moves that sample's step by 0.5%. This is the reset level that the four-cycle window took out by reading from the held level, which the bench no longer does.

### Open

A sample costs about 10 CPU minutes on this machine, against the plan's 6, so ten samples take about 100 minutes. The two whole decisions cost close to 4 minutes of it, the sixteen code runs a little over 2 and the lock search about 1.5. The search runs land the long run within the tolerance at the first try on both samples, but the ratio of the first cycles' frequency to the long run's, which the search uses, moved from 0.9965 to about 0.9975 with the buffer of df43713, and the bench now takes 0.9975. It will move again with the rebuilt buffer.
