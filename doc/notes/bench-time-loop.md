# loop bench run time

## What we saw

The `loop` bench took 24.9, 21.8 and 43.1 CPU minutes at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c in the CI run of commit 3f65b34, against the plan's 15 a corner. Its decks in that run, from the times of their files:

| Decks | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Fit (search, lock point, static decks, gains, detector, divider) | 3.4 min | 3.7 min | 5.0 min |
| Settling run, 300 reference cycles | 5.1 min | 4.5 min | 6.8 min |
| Two start runs of the whole deck, 25 ns each | 3.6 min | 3.0 min | 6.9 min |
| In-lock run of the whole deck, 202 ns | 12.9 min | 10.8 min | 24.6 min |

The first 80 ns of the in-lock deck at ff_1v89_m40c, run alone with ngspice's statistics (`rusage all`), took 612 s: 79 s in the operating point (2,328 Newton iterations of gmin stepping), and 527 s in 6,015 time points, 1,377 of them rejected, at 7.3 Newton iterations a point. Device evaluation took 426 s of the 527.

## Cuts

- The fit shares the `model` bench's cuts (see the note on the model bench's run time): KLU and a shorter count in the oscillator decks, one first search count that covers band 3 at every corner, and a 100 ps step ceiling in the detector deck.
- One start run in place of two. The first start run measures the whole ring's frequency at the settling run's biases. The second ran at the biases moved onto the target, only to give the main run's fb and cal_clk edges. The main run now takes them from the first start run, each edge after the first fb edge moved to where a ring at the target would place it (`quasp.inlock.at_target`). Applied to the start runs of the CI run, the moved edges of the first run fell within 0.8 ps of the second run's at tt_1v80_27c and within 3.0 ps at ss_1v71_105c and ff_1v89_m40c, the residual frequency error of the second run (-36, 39 and 115 ppm) over 20 to 200 ns. This saves one operating point and 25 ns of the whole deck, 1.5 to 3.4 minutes a corner.

Tried and dropped:

- KLU in the settling deck: 600 ns at ff_1v89_m40c took 102.9 s against 105.2 s, and its operating point needed source stepping.
- A larger Newton limit a time point (itl4=30) on the first 80 ns of the in-lock deck at ff_1v89_m40c gave the same 43,790 iterations and 1,377 rejected points, so the points are rejected by the truncation error, not by Newton.
- Nodesets from a converged start solution cut the in-lock deck's operating point at ff_1v89_m40c from 75 s to 4 s, but the solution then differed by up to 1.08 V on nodes that only leakage holds (the off bands' diode stacks in the bias generator, the dummy dividers' inputs), so the main run would start from another state than the start run.

The whole-deck in-lock run keeps its 202 ns: 30 ns of start and the two decisions, which take eight cal_clk periods on the sequencer's timing, and they also hold the count, both corrections, power and spur. At ff_1v89_m40c it costs about 7.3 s of CPU a nanosecond, against 3.8 s at tt_1v80_27c, so the bench stays above 15 minutes a corner there.

## Results

CPU minutes are the bench's own count of simulator time. The before runs are the CI run of commit 3f65b34, whose benches differ from the starting point of these cuts only in the start run's frequency formula and the fit's retry guess, and, at tt_1v80_27c, one run of the unchanged benches beside these (`SIGNOFF_CORNER=CORNER python3 benches/loop.py`, schematic). The after runs are the same command on the changed benches. The machine ran other work beside them at a load of 6 to 8 on 8 cores, as CI does.

| Decks, CPU minutes | tt_1v80_27c before, CI | tt_1v80_27c before, here | tt_1v80_27c after | ff_1v89_m40c before, CI | ff_1v89_m40c after |
|---|---|---|---|---|---|
| Fit | 3.4 | 3.4 | 3.6 | 5.0 | 3.8 |
| Settling run | 5.1 | 5.4 | 6.2 | 6.8 | 5.8 |
| Start runs | 3.6 | 3.6 | 1.8 | 6.9 | 2.9 |
| In-lock run | 12.9 | 13.0 | 12.2 | 24.6 | 25.2 |
| Bench total | 24.9 | 25.4 | 23.7 | 43.1 | 37.7 |

| Figure | tt_1v80_27c before, CI | tt_1v80_27c before, here | tt_1v80_27c after | ff_1v89_m40c before, CI | ff_1v89_m40c after |
|---|---|---|---|---|---|
| phase_error_ps | 2.11 | 2.11 | 1.95 | 3.21 | 3.05 |
| freq_error_ppm | 0.81 | 0.81 | 0.69 | -0.95 | -0.82 |
| agree_pct | 16.61 | 16.61 | 16.63 | 18.74 | 18.85 |
| count_right (whole cycles) | 1 (19) | 1 (19) | 1 (19) | 1 (19) | 1 (19) |
| correction_right | 1 | 1 | 1 | 1 | 1 |
| error before the first step | -92.4 ps | -92.4 ps | -88.0 ps | -48.4 ps | -60.9 ps |
| error 1 and 6 cycles after the late step | -258.9, -182.3 ps | -258.9, -182.3 ps | -253.8, -173.6 ps | -200.8, -93.4 ps | -216.6, -105.8 ps |
| error 1 and 6 cycles after the early step | 118.6, -61.6 ps | 118.6, -61.6 ps | 129.5, -56.9 ps | 215.3, -25.0 ps | 206.5, -34.0 ps |
| sense_right, T1 - T2 on (0, 1, 2) and (1, 2, 3) | 1, -16.4 and 20.5 ps | 1, -16.4 and 20.5 ps | 1, -15.8 and 20.1 ps | 1, -12.9 and 10.9 ps | 1, -13.2 and 11.4 ps |
| power_mw | 10.583 | 10.583 | 10.583 | 12.405 | 12.406 |
| spur_dbc | -49.5 | -49.5 | -49.0 | -49.1 | -48.4 |

The run of the unchanged benches here gave the CI run's figures to the last digit. The saving is the second start run, 1.9 minutes at tt_1v80_27c and about 3.4 at ff_1v89_m40c. The fit in the loop bench runs only the search, the lock point and the static decks, where the wider first count costs more than it saves at tt_1v80_27c, and its time moved within the spread of the shared machine (3.4 and 3.6 minutes). The loop stays above the aim of 15 minutes a corner: 23.7 at tt_1v80_27c and 37.7 at ff_1v89_m40c, where the in-lock run alone takes 25 minutes.

## What moved

- The fit's lock point moved by up to 0.2 mV with the oscillator counts (see the note on the model bench), so the settling run ended 0.2 mV lower in vctrl at tt_1v80_27c. Its phase and frequency errors moved by 0.16 ps and 0.12 ppm, and the model agreement by 0.1 percentage point at most.
- The main run's start follows the start run's measurement and the settling run's end point, and both moved. At ff_1v89_m40c the start run measured -1748 ppm where the CI run's first start run measured -1519 ppm, the main run's phase error before the first step was -61 ps in place of -48 ps, and the errors after both steps moved by 9 to 16 ps with it. At tt_1v80_27c they moved by 4 to 11 ps. Both corrections kept their signs and shrank.
- The spur estimate moved by 0.6 dB at both corners, from the ripple on vbp over reference edges 2 to 7 (994 to 1063 uV at tt_1v80_27c). The loop is still pulling in that window: windows one cycle earlier or one cycle shorter give 412 to 1186 uV from the same CI run, so 0.6 dB lies inside the estimate's spread.
- The T1 - T2 of the decisions moved by 0.6 ps at most, and power by 0.001 mW.

## Why ff_1v89_m40c costs twice as much a nanosecond

We ran the first 40 ns of the in-lock deck alone at both corners with ngspice's statistics (`rusage all`), from the decks of earlier runs of the unchanged bench with the sensing controls moved 40 ns earlier, so that the window holds a selected triple and an integration (schematic).

| 40 ns of the in-lock deck | tt_1v80_27c | ff_1v89_m40c |
|---|---|---|
| Operating point | 21 s, 868 iterations | 75 s, 1,958 iterations |
| Transient | 156 s | 303 s |
| Time points, rejected | 2,835, 654 | 3,607, 927 |
| Newton iterations a point | 4.7 | 6.8 |

A Newton iteration costs the same at both corners (12 ms). ff_1v89_m40c needs 27% more time points, because its faster edges get more of the steps rejected by the truncation error, and 43% more iterations a point, because each step crosses more of an edge. The sensing adds to both: in the whole run at ff_1v89_m40c the accepted points came at 49 a ns with the sensing idle, 63 with a triple selected and 74 while the DSC integrates (43, 51 and 58 at tt_1v80_27c).

Tried and dropped, each on the same 40 ns at ff_1v89_m40c against 362 s of CPU:

- reltol=2e-3: 2,816 time points, 412 rejected, but 13.6 iterations a point, 454 s. Edges moved by up to 9.5 ps.
- A step ceiling of 12.5 ps in place of 25 ps: 3,847 time points, 336 rejected, 5.7 iterations a point, 345 s, within the spread of the shared machine. Edges moved by up to 23 ps over the 40 ns, so the in-lock run keeps its ceiling and its start run measures the ring at the same step.
- vntol=1e-5 and abstol=1e-10: 3,570 time points, 908 rejected, 6.8 iterations a point, 364 s, so no node with small currents or voltages holds Newton back.
- trtol=25 was tried before and took 1.5 times as long (see the note on the in-lock run at ff_1v89_m40c).

## The decisions' schedule

The first decision started on the first cal_clk edge after 30 ns, so the run spent 42 ns with the sensing idle before it. The run starts in lock, and the sequencer starts a decision on the first cal_clk edge once locked, so the first decision now starts on the run's first cal_clk edge (2.05 ns at ff_1v89_m40c). The reference steps come at edges 7 and 12 in place of 7 and 13, and each correction is judged four cycles after its step in place of five, so that both fit inside the two decisions. The run then ends at 167 ns in place of 202 ns. The decisions also latch on the falling edge of cal_clk after e3, as the sequencer does (see the note on the in-lock run latched at e3), so `sel` stays on its triple 10 ns longer.

We did not shorten the settling run. Its worst phase error over 32 cycles reached the floor of 1.4 to 2.9 ps after about 224 cycles at tt_1v80_27c and ff_1v89_m40c, but ss_1v71_105c has the lowest bandwidth (fref/27) and was not measured at fewer cycles.

## Results of the schedule and the oscillator tolerance

Each column is one run of `SIGNOFF_CORNER=CORNER python3 benches/loop.py` (schematic) with each deck timed. Before is the unchanged bench, after has the new schedule and latch, and the last column adds reltol=2e-3 in the fit's oscillator decks (see the note on the model bench's run time). CPU minutes are the bench's own count. The machine ran other work at a load of 6 to 8 on 8 cores, and decks that no change touched took up to 45% longer in one run than in another (the settling run at tt_1v80_27c took 205, 311 and 275 s), so the time points of the in-lock run are given too.

| Decks, CPU minutes | tt_1v80_27c before | tt_1v80_27c after | tt_1v80_27c, oscillator tolerance too | ff_1v89_m40c before | ff_1v89_m40c after | ff_1v89_m40c, oscillator tolerance too |
|---|---|---|---|---|---|---|
| Fit | 1.6 | 2.2 | 2.6 | 3.5 | 2.7 | 3.1 |
| Settling run | 3.4 | 5.2 | 4.6 | 6.7 | 4.0 | 5.5 |
| Start run | 1.3 | 1.8 | 1.4 | 3.3 | 2.6 | 2.8 |
| In-lock run | 10.3 | 10.9 | 9.2 | 24.2 | 18.2 | 18.4 |
| Bench total | 16.6 | 20.1 | 17.9 | 37.7 | 27.4 | 29.9 |
| In-lock run, length and time points | 201 ns, 10,235 | 166 ns, 8,907 | 166 ns, 8,902 | 202 ns, 12,527 | 167 ns, 11,143 | 167 ns, 11,148 |

| Figure | tt_1v80_27c before | tt_1v80_27c after | tt_1v80_27c, oscillator tolerance too | ff_1v89_m40c before | ff_1v89_m40c after | ff_1v89_m40c, oscillator tolerance too |
|---|---|---|---|---|---|---|
| phase_error_ps | 1.95 | 1.95 | 2.30 | 3.05 | 3.05 | 3.43 |
| freq_error_ppm | 0.69 | 0.69 | 0.69 | -0.82 | -0.82 | 0.40 |
| agree_pct | 16.46 | 16.46 | 16.82 | 18.85 | 18.85 | 18.51 |
| start run, ppm from the target | 1621 | 1621 | 1329 | -1748 | -1748 | 36 |
| count_right (whole cycles) | 1 (19) | 1 (16) | 1 (16) | 1 (19) | 1 (16) | 1 (16) |
| correction_right | 1 | 1 | 1 | 1 | 1 | 1 |
| error before the first step | -89.7 ps | -110.1 ps | -102.8 ps | -58.5 ps | -52.4 ps | -49.0 ps |
| error at and 4 cycles after the late step (5 before) | -253.7, -179.2 ps | -266.6, -206.4 ps | -259.4, -192.4 ps | -215.0, -105.0 ps | -205.2, -116.6 ps | -202.1, -110.1 ps |
| error at and 4 cycles after the early step (5 before) | 125.2, -56.2 ps | 107.0, -36.0 ps | 122.9, -26.4 ps | 206.7, -32.0 ps | 202.5, -16.4 ps | 208.8, -14.0 ps |
| sense_right, T1 - T2 on (0, 1, 2) and (1, 2, 3) | 1, -16.9 and 19.9 ps | 1, -16.8 and 20.3 ps | 1, -17.3 and 19.3 ps | 1, -13.0 and 11.6 ps | 1, -12.5 and 11.1 ps | 1, -12.5 and 11.9 ps |
| power_mw | 10.564 | 10.826 | 10.827 | 12.384 | 12.673 | 12.673 |
| spur_dbc (vbp ripple) | -49.1 (1052 uV) | -46.4 (1433 uV) | -47.0 (1347 uV) | -48.4 (875 uV) | -49.3 (784 uV) | -50.9 (671 uV) |

The in-lock run is 17% shorter and has 11% to 13% fewer time points, since the 40 ns it lost were the cheapest, with the sensing idle. Its CPU time fell by a quarter at ff_1v89_m40c, where the decks that no change touched ran 30% faster than in the before run, so most of that is the machine. The loop stays above 15 minutes a corner at both corners.

## What moved

- The first decision now runs during the first seven reference cycles, where the start run measured the ring with the sensing idle, so the phase error before the first step moved by -20 ps at tt_1v80_27c and +6 ps at ff_1v89_m40c, and the errors after the steps moved with it. The later latch keeps `sel` and the DSC's pulses on 10 ns longer in each decision, and power rose by 0.26 mW at tt_1v80_27c and 0.29 mW at ff_1v89_m40c. Both are the product's sequence, which runs its decisions back to back in the background.
- The spur estimate's window (reference edges 2 to 7) now holds the first integration, and the ripple on vbp rose from 1052 to 1433 uV at tt_1v80_27c (2.7 dB) and fell from 875 to 784 uV at ff_1v89_m40c. The window held a selected triple before too, and it is still the loop pulling in after its start, so the estimate keeps its wide spread.
- The correction is judged one cycle earlier, and the early step now comes five cycles after the late one, so the errors at the early step start from a different point. Every correction kept its sign and shrank.
- T1 - T2 moved by 0.6 ps at most, from windows at other times of the run.
- The oscillator tolerance moved the fit's lock point by +0.2 mV at tt_1v80_27c (kp -594.7 to -587.6 MHz/V) and by -0.6 mV at ff_1v89_m40c (kp -818.1 to -797.6 MHz/V), so the fit's ring counts moved by about 0.05% and 0.15%. The start run then found the whole ring 1329 ppm fast in place of 1621 ppm at tt_1v80_27c, and 36 ppm fast in place of 1748 ppm slow at ff_1v89_m40c. The settling run's phase error moved by 0.35 and 0.38 ps, its frequency error by 1.2 ppm at ff_1v89_m40c, and the model agreement by 0.4 percentage points. The spur estimate at ff_1v89_m40c moved by another 1.5 dB within its window's spread.
