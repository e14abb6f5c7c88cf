# CI time

One `.ci/run` on a clean clone of commit 3f65b34 took 5,699 s (95 minutes) on 8 cores, with an empty HOME. Its verdict was SIGNOFF OPEN, and all 437 unit tests passed. signoff gives each run one core, so a run's minutes below are the time from its start to its last file in `build/signoff/quasp`. On a core of its own that time is close to its CPU time. The benches' own counts of simulator CPU agree within about 15%: the model bench gives 8.7 to 11.9 minutes a run, the loop bench 24.9, 21.8 and 43.1 minutes at tt, ss and ff, and the frontend bench 4.3 to 7.2.

| Bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `vco` | 6 | 33.0 | 36 | 0, 6.9 |
| `model` | 6 | 66.7 | 36 | 0, 16.8 |
| `sense` | 30 | 90.3 | 90 | 6.4, 25.0 |
| `loop` | 3 | 90.2 | 45 | 22.8, 66.7 |
| `logic` | 1 | 0.2 | 3 | 23.6, 23.8 |
| `frontend` | 4 | 21.9 | 25 with `trimstep` | 23.6, 32.2 |
| `trimstep` | 3 | 40.4 | 25 with `frontend` | 25.0, 42.0 |
| `dsc` | 3 | 26.5 | 6 | 29.2, 48.0 |
| `taps` | 3 | 6.7 | | 38.4, 43.1 |
| fault `cal_step_next` (logic) | 1 | 0.3 | | 66.7, 67.1 |
| fault `cp_proportional_mirror` (model) | 6 | 55.5 | | 66.7, 94.9 |
| fault `dsc_swap_generator` (dsc) | 3 | 25.5 | | 66.7, 84.4 |

The unit tests ran beside signoff and took 9.8 minutes, most of it the transistor search-step test.

The run is set by one chain. The loop runs start after the 30 sense samples, about 23 minutes in. The loop at ff_1v89_m40c takes 44 minutes, 31 of them in the whole-deck in-lock run. The faults wait for every other check, and the six model runs of the proportional-mirror fault then take 28 minutes on their quarter of the cores. The largest cuts left are the model bench, which repeats its whole fit for each reference, and the in-lock run at ff.
