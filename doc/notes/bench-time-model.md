# model bench run time

## What we saw

A run of the `model` bench took 8.5 to 10.5 CPU minutes of ngspice (the bench's own count, one run at a time on a machine shared with other work), and 8.7 to 11.9 in the CI run of commit 3f65b34. The plan gives 36 minutes to all six runs, and the planted proportional-mirror fault reruns all six after every other check, so these runs set the end of CI.

We profiled one run at tt_1v80_27c with each reference (`SIGNOFF_CORNER=tt_1v80_27c SIGNOFF_FREF_MHZ=REF python3 benches/model.py`, schematic, each deck timed). Every figure of the bench comes from the fit, so each deck serves the model rows through the parameters below.

| Decks | Decks, 75 / 100 MHz | CPU s, 75 / 100 MHz | Parameters of the fit |
|---|---|---|---|
| Band search at 27 C | 4 / 3 | 110 / 81 | search table, lock band |
| Lock point at 27 C | 1 / 1 | 29 / 29 | lock vctrl, tuning curve |
| Preset and filter, bias, pumps, gate load, divider | 5 / 5 | 23 / 22 | preset, C1, C2, tracking, R, window, loads, divider delay |
| Held gains, four points in one deck | 1 / 1 | 67 / 62 | kn, kp |
| Detector | 1 / 1 | 34 / 29 | reset pulse, pump currents |
| Band search at -40 C | 3 / 3 | 99 / 87 | search table at -40 C |
| Lock point at -40 C | 1 / 1 | 34 / 28 | cold tuning curve |
| Start and lock point at 105 C | 3 / 3 | 86 / 78 | hot tuning curve |
| Cold curve up to the hot lock point | 1 / 2 | 49 / 94 | cold tuning curve |

Oscillator decks took about 90% of the time. Each runs the four ring stages, the eight phase buffers and the bias generator (766 transistors) for about 490 time points at 50 a cycle, at about 50 ms a point, and spends about 3.5 s in its operating point, which always needs gmin stepping. One to three decks of every run in CI repeated a count whose guess was off: the first count of the search, which did not fit band 3, the cold-curve run guessed from a straight line through the two top points of a bent curve, and steps of the search and the cold lock point.

## Cuts

- The oscillator decks use KLU. On band 3 at the preset at tt_1v80_27c it gave the same 487 time points and the same frequency to the last printed digit as the default solver, in 16.5 s against 24.9 s, and the four held points of the gain deck likewise, in 43.6 s against 62.5 s. The detector deck ran slower with KLU (62 s against 29 s), so the other decks keep the default solver.
- Tracking runs skip two cycles and count two, in place of one and four, so they run 5.5 cycles in place of 6.5. In runs of 15 cycles the two counts came closer to the frequency of cycles 7 to 15 than the old four: -0.17% against -0.21% on band 3 at the preset at tt_1v80_27c (739.09 MHz settled), and +0.01% against -0.06% on band 3 at ss_1v71_105c and -40 C (309.41 MHz), whose periods alternate long and short by 0.4%, which an even count cancels. Held runs keep one and four, because their periods spread by ±0.1% from cycle to cycle and kn and kp are differences of a few percent.
- The first count of the search at the corner's temperature covers 500 to 1150 MHz. Band 3 at the preset runs from 547 MHz at ss_1v71_105c to 1080 MHz at ff_1v89_m40c, and the old run, sized for the target, missed it in four of the six CI runs. The run has 1.6 times the time points of a plain one, which is less than the second deck it saves.
- The cold curve's run at the hot lock point takes its guess from the hot curve: the ring keeps 0.59 to 0.78 of its frequency from the cold curve's top to that vctrl when cold, and 0.75 to 0.87 when hot, over the CI runs. The guess is the hot share of the cold top frequency, with a slow margin of 1.45. The old straight-line guess needed a second deck in three of the six CI runs.
- The detector's step ceiling is 100 ps in place of 50 ps. trtol=1 still refines the pulses, and the ceiling only paces the 35 ns between them. Against a 20 ps ceiling on the tt_1v80_27c, 100 MHz detector deck, the four pump currents came within 0.17% (0.21% with 50 ps) and the reset pulse within 0.05 ps, with 4,018 time points in place of 6,986.

Tried and dropped:

- trtol=25 in the oscillator decks, as the `vco` bench uses it, took 18.1 s against 16.5 s on the search deck and 51 s against 44 s on the gain deck, since the step ceiling sets the time points here.
- Saving only ph0, vbn and vbp (16.4 s against 16.5 s), skipping the direct Newton attempt of the operating point (3.6 s against 3.7 s) and an initial condition on all eight ring nodes (4.5 s).
- A detector settle of 20 ns per offset in place of 40 ns. The proportional pump still delivers charge 5 to 10 ns after a pulse, and its fitted currents fell by 1.4%.

## Results

Each row is one run of `SIGNOFF_CORNER=CORNER SIGNOFF_FREF_MHZ=REF python3 benches/model.py` (schematic), before and after the cuts. CPU minutes are the bench's own count of simulator time. The machine ran other benches beside these runs, at a load of 2 to 8 on 8 cores, which moves CPU time by up to about 15%, so the time points are given too.

| Run | CPU minutes | Decks | Time points | Reference over bandwidth | Peaking | Lock | Ramp slips | Ramp headroom |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c, 75 MHz, before | 8.9 | 20 | 17,859 | 23.81 | 0.854 dB | 4.993 us | 0 | 622.9 mV |
| tt_1v80_27c, 75 MHz, after | 5.9 | 19 | 13,687 | 23.53 | 0.841 dB | 4.993 us | 0 | 622.9 mV |
| tt_1v80_27c, 100 MHz, before | 8.5 | 20 | 17,560 | 25.58 | 1.053 dB | 3.715 us | 0 | 569.2 mV |
| tt_1v80_27c, 100 MHz, after | 5.7 | 19 | 13,297 | 25.56 | 1.051 dB | 3.715 us | 0 | 569.1 mV |
| ss_1v71_105c, 75 MHz, before | 10.5 | 24 | 19,754 | 27.00 | 0.919 dB | 5.047 us | 0 | 546.6 mV |
| ss_1v71_105c, 75 MHz, after | 6.8 | 23 | 15,106 | 26.90 | 0.915 dB | 5.047 us | 0 | 547.3 mV |

The other three cases, after the cuts, took 6.0 minutes (ff_1v89_m40c, 75 MHz), 5.0 (ff_1v89_m40c, 100 MHz) and 5.3 (ss_1v71_105c, 100 MHz), against 10.8, 8.7 and 10.6 in the CI run. Their figures moved as little: the reference over bandwidth by 0.4% at most (21.21 to 21.30 at ff_1v89_m40c with 75 MHz), the peaking by 0.004 dB, the ramp headroom by 0.4 mV, and the lock times and slips not at all.

ss_1v71_105c with 75 MHz was the slowest case in CI (11.9 minutes) and here. The lock band and the ramp's band stayed the same in every case. The six runs now take 34.7 CPU minutes against the plan's 36, but a run is still 5.0 to 6.8 minutes against the aim of 4.

## What moved

- At tt_1v80_27c with 75 MHz the reference over bandwidth fell by 1.2% and the peaking by 0.013 dB. The fit's kp went from -590.2 to -597.9 MHz/V: the lock point moved by 0.16 mV with the new tracking count, and the two held points at vbp ±25 mV moved by 0.26 and 0.65 MHz. Held runs spread by ±0.1% from cycle to cycle, about ±0.4 MHz over four cycles at 600 MHz, which is about ±2% on kp, so the move lies within the resolution of kp. The other cases moved by 0.4% or less.
- The ramp headroom moved by 0.7 mV at most and the lock time not at all.
- The search tables moved by -0.16% to +0.32%, most at ss_1v71_105c and -40 C (band 5, 384.56 to 385.79 MHz), where the ring is slowest. There the step size alone moves a count by about 0.2%: band 3 at the preset gave 309.43 MHz in the 15-cycle run and 308.77 MHz in the bench, with the same two counted cycles. No search kept another band.

## Left

The oscillator decks are still about 85% of a run. The operating point of each (about 3.5 s, 14 decks a run) and the band searches at two temperatures are the largest parts left. At ss_1v71_105c the cold lock point still takes five decks, because the first step from the preset, sized by the typical gain, overshoots band 7 at -40 C and its run is repeated.

## Second look

A run of the unchanged bench at tt_1v80_27c with 75 MHz (`SIGNOFF_CORNER=tt_1v80_27c SIGNOFF_FREF_MHZ=75 python3 benches/model.py`, schematic, each deck timed) took 5.5 CPU minutes and gave the figures of the run above to the last digit.

| Decks | Decks | CPU s |
|---|---|---|
| Band search at 27 C | 3 | 55.9 |
| Lock point at 27 C | 1 | 16.1 |
| Preset and filter, bias, pumps, gate load, divider | 5 | 20.3 |
| Held gains, four points in one deck | 1 | 50.8 |
| Detector | 1 | 19.9 |
| Band search at -40 C | 3 | 69.0 |
| Lock point at -40 C | 1 | 19.9 |
| Start and lock point at 105 C | 3 | 50.2 |
| Cold curve up to the hot lock point | 1 | 25.3 |
| Run | 19 | 327.4 |

ngspice's own statistics (`rusage all`) split the lock-point deck, run alone, into 4.0 s of netlist parsing and subcircuit expansion, 2.8 s of operating point (409 Newton iterations) and 13.7 s of transient: 420 time points, 48 of them rejected, at 4.6 Newton iterations a point. Every oscillator deck pays the parsing and the operating point, about 30% of a run together, and the truncation error, not the step ceiling, sets the time points.

Tried and dropped:

- Twice the step ceiling (25 points a cycle) gave 410 time points in place of 420, 96 of them rejected, and took 19.1 s against 17.6 s on the lock-point deck. On the gain deck it saved 8%, but the held points moved by 0.1% to 0.3% and kp by 3.6% (-576.5 against -597.9 MHz/V), beyond its resolution of about 2%.
- Half the step ceiling gave 706 time points, none rejected, in 25.1 s, and moved the lock-point frequency by 0.06% (595.98 against 596.37 MHz), so the present ceiling is accurate enough and no faster step pays.

### A looser relative tolerance in the oscillator decks

The oscillator decks now run at reltol=2e-3 in place of the default 1e-3. Run alone back to back at tt_1v80_27c with 75 MHz, the lock-point deck took 12.4 s against 17.6 s, with 357 time points and none rejected (420 and 48 before), and the gain deck 42.7 s against 59.3 s. The lock-point frequency moved by -0.08% (595.89 against 596.37 MHz), towards the 595.98 MHz of half the step ceiling. Of the held points, kn moved by +0.2% (3235.1 against 3227.9 MHz/V) and kp by -0.9% (-592.6 against -597.9 MHz/V), inside kp's resolution of about 2%.

The whole-loop deck behaves the other way: there the same tolerance took more Newton iterations a point and more time (see the note on the loop bench's run time), so it applies to the oscillator decks alone.

| Run, schematic | CPU minutes | Time points, oscillator decks | Reference over bandwidth | Peaking | Lock | Ramp slips | Ramp headroom |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c, 75 MHz, before | 5.5 | 7,294 | 23.53 | 0.841 dB | 4.993 us | 0 | 622.9 mV |
| tt_1v80_27c, 75 MHz, after | 4.8 | 6,935 | 23.66 | 0.847 dB | 4.993 us | 0 | 623.7 mV |
| tt_1v80_27c, 100 MHz, before | 5.7 | | 25.56 | 1.051 dB | 3.715 us | 0 | 569.1 mV |
| tt_1v80_27c, 100 MHz, after | 4.3 | 6,960 | 25.82 | 1.071 dB | 3.725 us | 0 | 569.3 mV |
| ss_1v71_105c, 75 MHz, before | 6.8 | | 26.90 | 0.915 dB | 5.047 us | 0 | 547.3 mV |
| ss_1v71_105c, 75 MHz, after | 4.5 | 8,565 | 26.77 | 0.907 dB | 5.047 us | 0 | 547.1 mV |
| ff_1v89_m40c, 75 MHz, before | 6.0 | | 21.30 | | | | |
| ff_1v89_m40c, 75 MHz, after | 3.7 | 5,754 | 21.01 | 0.739 dB | 5.073 us | 0 | 654.0 mV |

The before rows at 100 MHz, at ss_1v71_105c and at ff_1v89_m40c are the runs of the first cut above, of the same bench and cells. Time points are the accepted points in the oscillator decks' raw files. The machine ran other work at a load of 6 to 8 on 8 cores, which moved the CPU time of unchanged decks by up to 45% between runs (the settling run at tt_1v80_27c took 205 s in one run and 311 s in the next), so the back-to-back deck times above are the better measure of the saving.

The reference over bandwidth moved by -1.4% to +1.0% and the peaking by 0.020 dB at most, through kp and kn, which moved inside their resolution (kp -597.9 to -595.2 MHz/V at tt_1v80_27c with 75 MHz). The counts moved most at ff_1v89_m40c, where the lock point of the `loop` bench's fit moved by 0.6 mV, about 0.15% of frequency (see the note on the loop bench's run time). At tt_1v80_27c with 75 MHz the lock band and the ramp's band stayed the same, the lock times moved by 0.01 us at most at tt_1v80_27c and ss_1v71_105c, and no case slipped.

## Left

A run now takes 3.7 to 4.8 CPU minutes in the four cases measured, against the aim of 3. What is left to cut is the parsing and operating point of the fourteen oscillator decks, which the search cannot share as long as each deck is a separate ngspice run: the next band depends on the count just made. One ngspice session per temperature, fed each point by the search as it goes, would save about 4 s a deck.

## Third look

A run parsed and expanded the ring's 766 devices once for every oscillator deck. ngspice's own statistics (`rusage all`) split the lock-point deck of a tt_1v80_27c, 100 MHz run into 5.2 s of loading, subcircuit expansion and parsing, about 3 s of operating point and 10.2 s of transient, 17.4 s of wall time in all. Run back to back, the first search deck of a tt_1v80_27c, 75 MHz run took 20.6 CPU seconds with its one point and 38.3 s with the same point twice, so a deck's start costs about 2.9 s beyond its points.

### What was cut

The tracking points at one temperature now run in one ngspice session in pipe mode (`quasp.spice.Session`). The session parses the tracking deck once, and each point sets its band code and vctrl with `alter`, runs its transient and writes its raw file, so a search and a lock point at that temperature no longer parse the ring again. The session at the corner's temperature ends once its lock point is found, and a session ends when a point at another temperature comes, so a bench has one simulator alive at a time. Held points keep their own deck, one a run. A run of `model` now starts about 10 simulators in place of 19 to 23, and the `loop` bench and every bench that finds its lock point through the fit take the same sessions.

### What moved

Nothing. Each pair below ran side by side on the machine, the commit before the cut (df43713) against the cut, with `SIGNOFF_CORNER=CORNER SIGNOFF_FREF_MHZ=REF python3 benches/model.py` (model fitted from schematic block benches). Every frequency, bias and current that the fit prints came out the same to its last digit, and so did every figure.

| Run | CPU minutes before | after | Reference over bandwidth | Peaking | Lock | Ramp slips | Ramp headroom |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c, 75 MHz (fcd57b2) | 5.4 | 5.0 | 23.73 | 0.852 dB | 4.993 us | 0 | 622.5 mV |
| ss_1v71_105c, 75 MHz (fcd57b2) | 6.5 | 5.7 | 27.13 | 0.924 dB | 5.060 us | 0 | 552.1 mV |
| tt_1v80_27c, 75 MHz (799a7bd) | 4.4 | 4.3 | 23.73 | 0.852 dB | 4.993 us | 0 | 622.5 mV |

The load average was 4 to 7 on the 8 cores, and it moved the pairs more than the cut: by the 2.9 s a start costs, the nine starts saved take about 10% off a run. Commit 799a7bd keeps one session alive at a time, so the cold session starts again for the cold curve's last point; that run started 11 simulators in place of 19.

The six runs of the copy with the proportional-mirror fault (the peaking table of the CI time record, `doc/ci-time.md`), which have the same decks as the clean bench, took 4.3 to 5.4 CPU minutes each before the cut, 28.3 in all, against the plan's 26. At 10% less the six runs come to about 25.

### Left

Each tracking point still pays its operating point (about 3 s), and the held-gain deck and the detector deck are a third of a run. The band searches visit the bands that the model's search asks for, so the number of points follows the design.
