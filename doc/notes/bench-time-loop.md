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
