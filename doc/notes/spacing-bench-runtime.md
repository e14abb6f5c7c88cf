# Spacing bench run time

## Bench

The `spacing` bench runs once for each mismatch sample at typical. One script runs these ngspice sessions:

| Session | Deck | What it gives |
|---|---|---|
| Band runs | ring, bias, eight buffers at the reset code, each with 50 fF, its route, a TSPC input and the mux's tap inverter; a 4.5 ns run at the preset vctrl for each band that the model's band search visits, all in one simulator | the band kept |
| Search runs | the same deck, 4.5 ns from the previous run's levels | the frequency that a long run at that vctrl settles to |
| Long run | the same deck, 11 ns from its own operating point | every phase's position against buffer 0 |
| Code runs | the same deck, a short run at each of the sixteen codes from the long run's levels | each buffer's delay at every code |
| Sensing | mux, DSC and comparator fed by eight phases from bench drivers | each select line's path error, the gain and own offset from two whole decisions at ±2.5 ps, the offset step from two DAC runs at full scale |

The first sections below describe the bench as it was cut over time, and the last one the present cost.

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

## Cuts by time points

### What each run cost

Before these cuts a sample took 628 and 641 s of ngspice CPU (samples 1 and 2 at tt_1v80_27c, `signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 2 -j 1`, schematic with the extracted comparator, commit 7986b7c, with five to seven other simulators on the machine). Every ring run steps at its 10 ps ceiling, and every sensing run but the DAC runs at its 5 ps ceiling, so a run's time points follow from its length, plus a few after each corner of a source. A ring point took 25 to 35 ms (about 960 devices, 3.9 Newton iterations a point), a sensing point about 10 ms (about 460 devices, 3.4 iterations), and each session about 5 s to read the models (3.3 s of user and 1.6 s of system time for a ring deck that runs nothing).

| Run | Length (ns) | Ceiling (ps) | Time points | Iterations | CPU (s) | What the bench reads from it |
|---|---|---|---|---|---|---|
| Three band runs | 4.5 each | 10 | 458 each | about 1,820 each | 69 and 70 with the preset | the band, a count with 3% steps, and the search's first point |
| Two search runs | 4.5 each | 10 | 458 each | about 1,790 each | 35 | the long run's vctrl |
| Long run | 11 | 10 | 1108 | about 4,450 | 36 to 46 | positions over 7.4 to 11 ns |
| Sixteen code runs | 2.4 each | 10 | 248 each | | 127 to 144 | each buffer's delay at its first crossing, whose last edge comes at 2.11 ns |
| Path run | 22.2 | 5 | 5301 | 17,699 | 52 | one cycle of each select line |
| Two decisions | 47.65 each | 5 | 10,970 each | 37,443 | 109 and 112 | A-B 0.1 ns before the latch; the comparator's decision 4 ns after it went only to `sense_right_sign` |
| Two DAC runs | 43.45 each | 50 | 2161 each | 9264 | 36 and 38 | A-B before the latch, which follows the DAC current over the window that pc's retiming of run, swap and stop sets |

The sensing rows are the bench's sensing deck run by hand on sample 1's signoff header with `rusage` after each transient (commit 7986b7c), the ring rows the baseline run's raw files and CPU parts, with the iterations of the same runs logged by the bench at 26a5c6c. 1300 of a DAC run's time points came from ph2's edges, which clock the DSC's retiming every cycle though only three of its edges matter there.

### Cuts

The bench at b589897 failed to build its sensing deck, since the sense bench's phase driver had moved to the shared drivers file. Commit 7986b7c places the shared driver, with the same devices, and is the baseline here. Each cut was checked on sample 1 at tt_1v80_27c by hand against the run before it, with the bench's own decks at each step between 7986b7c and e0fb139 on sample 1's signoff header, and the whole bench then ran on both samples.

- **Decisions end at the latch.** The model takes A-B 0.1 ns before the latch, and the `sense_sign` row judges the comparator's decision at ten samples and every corner, as the `dsc` bench's gain pair already leaves it to `dsc_sign`. Each decision fell from 10,970 to 10,004 time points and A-B did not move (42.514 mV at +2.5 ps). The bench no longer prints `sense_right_sign`.
- **DAC runs clock only where they retime.** ph2 runs in the cycle before and the cycle after run, swap and stop, from a second source that the decisions push out of their run, so the flops take each control on the same pc edge as before. A run fell from 2161 to 1152 time points and from 9264 to 3583 iterations, and the step moved from 0.22763 to 0.22762 ps. With no phase edge in between, the ceiling now sets the steps, and 100 ps against 50 ps took a run to 767 time points and moved A-B at full scale by 0.055 and 0.046 mV of 265 (step 0.22759 ps). The bench checks that A-B has stopped moving over the half cycle before the sample, which fails a run whose stop was not taken.
- **Path run in one cycle a line.** The lines are read in the order 0, 3, 6, 1, 4, 7, 2, 5, which gives each line 0.96 ns from its select edge to its read edges and takes 11/8 of a cycle a line, in place of 1.9 ns and 17/8. The run fell from 22.2 to 15.6 ns and from 5301 to 3747 time points. Every path error moved by 0.006 ps at most on sample 1 and 0.008 ps on sample 2.
- **One search run.** Once a search run predicts the target within 1%, the long run takes the next step along the search's line without a second search run to confirm it, and must still land within 0.2% itself. On both samples that step is the vctrl that the second search run had confirmed (0.84345 and 0.84626 V), so the long runs and every figure that follows from them came out the same, and 458 time points went.
- **Code runs stop after the last edge.** The long run's first crossings give each buffer's last edge at code 8, and the code runs stop an eighth of a period after the latest, at 2.23 ns on both samples, in place of 2.4 ns. A code run fell from 248 to 231 or 232 time points, and every table came out the same to 0.01 ps.
- **Band runs in one simulator.** The band runs share one ngspice in pipe mode, with the band as a parameter and a reset before each run, so each still finds its own operating point. The band runs' edges came out identical, and the models are read once in place of three times.

The decks now log ngspice's time points and iterations after each transient, and the bench prints each part's time points beside its CPU.

### Cost

Samples 1 and 2 at tt_1v80_27c (`signoff sim signoff/quasp.toml spacing --corner tt_1v80_27c --samples 2 -j 1`, schematic with the extracted comparator), before at commit 7986b7c and after at 26a5c6c, ngspice CPU by the bench's `rusage` count with three to seven other simulators on the machine:

| Part | Time points before | Time points after | Sample 1 before (s) | Sample 1 after (s) | Sample 2 before (s) | Sample 2 after (s) |
|---|---|---|---|---|---|---|
| Preset and band runs | 1374 | 1374 | 68.6 | 47.7 | 70.2 | 45.7 |
| Search runs | 916 | 458 | 35.3 | 20.8 | 35.4 | 14.3 |
| Long run | 1108 | 1108 | 45.7 | 45.4 | 36.3 | 45.5 |
| Code runs | 3968 | 3712 and 3696 | 144.2 | 128.0 | 127.3 | 100.1 |
| Sensing | 31,562 | 25,291 and 25,299 | 334.1 | 227.6 | 371.3 | 228.7 |
| Sample | 38,928 | 31,943 and 31,935 | 627.9 | 469.5 | 640.5 | 434.3 |

The time points before are sample 1's, from the raw files and the hand run above. By time points the sample fell by 18%, by CPU by 25 to 32%, since the sensing points that went were the DAC runs' dear ones (17 ms each) and the band runs no longer read the models three times. An earlier run of the same decks at the working tree of e0fb139 took 471.8 and 475.9 s, with the band runs in three simulators.

| Figure | Sample 1 before | Sample 1 after | Sample 2 before | Sample 2 after |
|---|---|---|---|---|
| Long run (MHz, vctrl V) | 800.19, 0.84345 | 800.19, 0.84345 | 799.26, 0.84626 | 799.26, 0.84626 |
| Untrimmed (ps) | 39.370 | 39.370 | 68.551 | 68.551 |
| After trim (ps) | 10.929 | 10.929 | 21.105 | 21.105 |
| Gain (mV/ps) | 9.165 | 9.168 | 9.646 | 9.649 |
| Offset step (ps) | 0.2276 | 0.2275 | 0.2536 | 0.2533 |
| Own offset of the decisions (ps) | -0.934 | -0.933 | -1.161 | -1.158 |
| Worst path error (ps) | 5.331 | 5.325 | 2.644 | 2.650 |
| Self-test disagreement (steps) | 7.407 | 7.427 | 10.365 | 10.597 |
| Self-test with +12 and -12 ps (steps) | 7.845 | 7.427 | 10.490 | 10.535 |

Positions, trim tables, trims and the errors after trim came out the same. The gain moved by 0.03% and the step by 0.1%, from the decisions' and DAC runs' time grids, and the path errors by 0.008 ps at most. The self-test reads whole codes, and a step 0.1% smaller moved one reading by one code, which is the size of the moves in its disagreement.

### Tried and not kept

- **Static select lines in the decisions.** Holding the seven unselected select lines through 1 kΩ, as the `sense` bench does, would drop 28 driver devices from the decisions. On sample 1, with the +2.5 ps decision alone in the bench's sensing deck and both ways run side by side, it saved 1.5% of the decision (72.1 against 73.2 s) and moved A-B at +2.5 ps by +1.03 mV (42.51 to 43.54 mV, 0.11 ps at the gain). The same lines held by their drivers from static sources moved it by 0.7 µV, so the move comes from how the lines are held, not from the time grid. It was not kept, and the `sense` bench's static lines read the DSC about 1 mV from lines held by logic.
- **Shorter band runs.** A band run needs two edges of one phase in its window, which a 1.5 ns window misses in band 3 at the preset (734 MHz on sample 1). Over sample 2's band and search runs at 7986b7c, a window of 1.5 to 3 ns read 0.9960 to 0.9986 of the frequency that 2 to 4.5 ns reads, and 2 to 3.5 ns read 0.9987 to 0.9994, which saves a third of the time points at most. The band runs keep 4.5 ns.
- **Fewer whole decisions.** The gain needs two decisions that differ only in skew, and the step either the DAC runs or a third decision, so two decisions are the least. The 5 ps ceiling holds, and the decisions stay at about 10,000 time points each.

### The offset step with the pulses running

The DAC runs read the step with no pulses, as the `dsc` bench does. Two further decisions on sample 1 at +2.5 ps (the bench's sensing deck, commit e0fb139) read it with the pulses running:

| DAC code | A-B (mV) | Step from code 0 (ps) |
|---|---|---|
| 0 | 42.508 | |
| -20, where A-B is near its null as in calibration | 5.903 | 0.1997 |
| +127 | 256.160 | 0.1836 |

The DAC runs give 0.2272 ps up and 0.2279 ps down on the same sample. Near the null, where the calibration and the self-test use it, the step is 12% below the bench's figure, and further out smaller still. A bench that reads it there needs a third whole decision, about 100 CPU s a sample, so the bench keeps the DAC runs and this stays open.

### Open

- A sample still costs 7.2 to 7.8 CPU minutes against the plan's 6, so ten samples take about 75 CPU minutes. The two decisions are about 40% of it (20,010 of 31,940 time points at about 10 ms) and the code runs about a quarter. Left to try: the search run in the band runs' simulator from its own operating point (four fewer model reads for one more gmin stepping, about 5 to 10 s), and a long run started from the search run's last state.
- The offset step with the pulses running, above.
