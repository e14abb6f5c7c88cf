# CI time

One `.ci/run` on a clean clone of commit 71589c0 took 5,338 s (89 minutes) on 8 cores, with an empty HOME. That commit simulated the drawn comparator's extracted netlist in the `sense`, `dsc` and `loop` benches, and its verdict was SIGNOFF FAIL on two rows that the extracted comparator missed (`doc/notes/layout-comparator-timing.md`). The commit after it puts the comparator's schematic back and changes nothing else that CI runs. Its `sense` bench at ss_1v71_105c (ten samples) and `dsc` bench at ff_1v89_m40c were rerun with `signoff sim` and met every row. All 517 unit tests passed beside signoff, in 9.3 minutes.

signoff gives each run one core, so a run's minutes below are the time from its start to its last file in `build/signoff/`. On a core of its own that time is close to its CPU time. Other work shared the machine for the first hour of this run, and the extracted comparator made the `sense` runs longer, so those minutes are high.

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `quasp_comparator` (DRC, LVS, extraction, offset bench, via fault) | 1 + 1 | under 1 | | 0.1, 0.5 |
| `quasp_dsc` (DRC, LVS, extraction, gain bench) | 3 | about 20 | | 0.5, 7.9 |
| `vco` | 6 | 37.4 | 36 | 7.9, 15.4 |
| `model` | 6 | 43.4 | 36 | 7.9, 21.0 |
| `sense` | 30 | 132.1 | 90 | 15.2, 37.5 |
| `loop` | 3 | 81.4 | 45 | 32.9, 70.8 |
| `logic` | 1 | 0.3 | 3 | 33.5, 33.9 |
| `frontend` | 4 | 18.5 | 25 with `trimstep` | 33.9, 42.9 |
| `trimstep` | 3 | 22.9 | 25 with `frontend` | 37.5, 46.1 |
| `dsc` | 3 | 22.9 | 6 | 39.2, 52.5 |
| `taps` | 3 | 6.8 | | 45.6, 49.4 |
| fault `cal_step_next` (logic) | 1 | 0.3 | | 70.9, 71.2 |
| fault `cp_proportional_mirror` (model) | 6 | 35.8 | | 70.9, 89.0 |
| fault `dsc_swap_generator` (dsc) | 3 | 24.0 | | 70.9, 86.3 |

Against the run of commit 3f65b34 (95 minutes), the model runs fell from 66.7 to 43.4 minutes, the loop from 90.2 to 81.4, and trimstep from 40.4 to 22.9 (`doc/notes/bench-time-model.md`, `bench-time-loop.md` and `bench-time-blocks.md`). The drawn blocks' configurations added about 8 minutes, nearly all of it the drawn DSC's gain bench.

The run is still set by one chain. The loop runs start after the 30 sense samples, about 33 minutes in, and the loop at ff_1v89_m40c takes about 38 minutes, 25 of them in the whole-deck in-lock run. The faults wait for every other check, and the six model runs of the proportional-mirror fault then take 18 minutes on their quarter of the cores. The `spacing` bench (about 134 CPU minutes for ten samples) is not in this run.
