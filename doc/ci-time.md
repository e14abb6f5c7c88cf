# CI time

One `.ci/run` on a clean clone of commit 2ec440c took 4,661 s (78 minutes) on 8 cores, with an empty HOME. It ended SIGNOFF OPEN for `quasp` and `quasp_dsc` and SIGNOFF PASS for `quasp_comparator`, and the 544 unit tests passed (one listed miss) in 10.8 minutes beside signoff. The drawn blocks' configurations now run beside the main one, and the `spacing` bench and the drawn comparator's extracted netlist are in the main run.

signoff gives each run one core, so a run's minutes below are the time from its first file to its last in `build/signoff/`. On a core of its own that time is close to its CPU time.

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `quasp_comparator` (DRC, LVS, extraction, offset bench, via fault) | 1 + 1 | under 1 | | 0.1, 0.6 |
| `quasp_dsc` (DRC, LVS, extraction, gain bench) | 3 | about 20 | | 0.1, 9.1 |
| `vco` | 6 | 36.8 | 36 | 0.1, 8.2 |
| `model` | 6 | 41.1 | 36 | 0.1, 12.3 |
| `spacing` | 10 | 49.6 | 40 | 7.4, 17.7 |
| `sense` | 30 | 92.2 | 90 | 13.3, 29.1 |
| `loop` | 3 | 73.4 | 45 | 25.9, 61.5 |
| `logic` | 1 | 0.3 | 3 | 27.1, 27.4 |
| `frontend` | 4 | 13.7 | 25 with `trimstep` | 27.4, 33.0 |
| `trimstep` | 3 | 19.5 | 25 with `frontend` | 29.1, 37.9 |
| `dsc` | 3 | 24.1 | 6 | 31.7, 45.3 |
| `taps` | 3 | 7.1 | | 37.0, 41.0 |
| fault `cal_step_next` (logic) | 1 | 0.4 | | 61.5, 61.9 |
| fault `cp_proportional_mirror` (model) | 6 | about 27 | | 61.5, 77.7 |
| fault `dsc_swap_generator` (dsc) | 3 | about 24 | | 61.5, 76.3 |

Against the run of commit 71589c0 (89 minutes, `spacing` not in it), the loop fell from 81.4 to 73.4 minutes and the model runs from 43.4 to 41.1 (`doc/notes/bench-time-loop.md`, `bench-time-model.md`), and the `spacing` bench came in at 49.6 minutes for ten samples (`doc/notes/spacing-bench-runtime.md`). The loop bench prints the CPU minutes of its start and in-lock runs together: 13.8, 11.5 and 26.3 at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c. The drawn comparator's extracted netlist costs little of that. The ff_1v89_m40c in-lock deck of this run, run by hand twice side by side with nothing changed but the comparator's netlist (schematic, or as `signoff extract` writes it) and timed by ngspice's `rusage`, took 19.9 CPU minutes with the extracted netlist against 18.7 with the schematic. Both runs had the same time points and Newton iterations within 0.3%, and the phase nodes, not the comparator's, set the step. The extracted comparator's eight resistor segments, against the schematic's three resistors, make each iteration about 6% dearer. The main run took 22.75 minutes in CI by its files' times, so the machine ran about 14% slower than in that comparison.

The run is still set by one chain. The loop runs start after the 30 sense samples, 26 minutes in, and the loop at ff_1v89_m40c takes about 36 minutes, 26 of them in the whole-deck start and in-lock runs, whose step the ring's phase edges set. From 41 to 61 minutes that run is alone on the machine. The faults wait for every other check, and the proportional-mirror fault's six model runs and the DSC fault's three `dsc` runs then take about 16 minutes on their share of the cores. Reaching 60 minutes needs the loop at ff_1v89_m40c to start earlier or take about 15 minutes less, and the faults' reruns to be shorter.
