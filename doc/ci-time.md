# CI time

`.ci/run` draws the layouts, then runs `make test`: `signoff run` of the main configuration `signoff/quasp.toml` with the unit tests beside it, and then the drawn blocks' configurations together. It must finish within 45 minutes on 8 cores, and aims at 30.

## How the time is spent

signoff starts the runs in the order of the rows, the locked rows first, gives each run one core and runs as many at once as there are cores. The locked rows start with the whole-loop rows, so the `loop` bench's three runs start at once. A planted fault reruns its row at every corner and sample after every other check, on `cores // faults` cores each (2 of 8 with three faults), so each fault sits on a short row at the point where it shows: the swap fault on one `dsc_sign` run at tt_1v80_27c, the proportional-mirror fault on one `model` run at ff_1v89_m40c and 75 MHz (the project row `loop_peaking_fast`), and the logic fault on the logic bench.

The unit tests run at `nice -n 10` (`BESIDE` in the Makefile) beside the main run. The drawn blocks' configurations run together after it. Beside it at the same lower priority they got too little of a main run that keeps every core busy, and in two runs the drawn DSC's bench, 1.8 minutes alone at tt_1v80_27c, passed its 15-minute time-out at every corner.

## The last CI run

One `.ci/run` on a clean clone of commit 4edcb36 took 2,754 s (45.9 minutes) on 8 cores, with an empty HOME and no other simulation running (only a Python analysis of stored waveforms), just over the 45 minutes aimed at here. It ended SIGNOFF OPEN for `quasp` (50 of 58 rows, only pending rows failing) and `quasp_dsc` (5 of 9 rows, the four failing rows held open for undrawn cells and listed in `signoff/pending`), and SIGNOFF PASS for `quasp_comparator`. 3 of 3 faults were caught, and the 739 unit tests passed (one listed miss) in 18.3 minutes beside signoff. The drawn DSC's rows, with the `ring` bench's four runs, took 785 s after the main run. The run of 6b314d7 took 3,731 s with the same main configuration, and where the difference went was not broken down. The table below is from the run of 6eb2e8e, which took 1,814 s.

A run's minutes below are the time from its first file to its last in `build/signoff/`, so they are wall minutes with every core busy, and they grow with the unit tests beside them: the `loop` bench's three runs took 38.0 minutes here and 29.2 in the run of c78a614.

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `loop` | 3 | 38.0 | 73 | 0.0, 17.2 |
| `spacing` | 10 | 42.5 | 57 | 0.0, 9.0 |
| `logic` | 1 | 0.2 | 3 | 0.0, 0.2 |
| `sense` | 30 | 48.0 | 90 | 8.3, 16.5 |
| `vco` | 6 | 9.3 | 36 | 14.9, 18.0 |
| `model` | 12 | 24.4 | 26 | 16.5, 24.8 |
| `frontend` | 4 | 5.7 | 35 with `trimstep` | 17.7, 20.7 |
| `trimstep` | 3 | 6.4 | 35 with `frontend` | 19.1, 21.6 |
| `dsc` | 3 | 11.7 | 20 | 19.4, 24.3 |
| `dsc_sign` | 1 | 2.4 | 4 | 20.5, 22.9 |
| `taps` | 3 | 6.4 | | 20.7, 23.5 |
| fault `cal_step_next` (logic) | 1 | 0.1 | | 24.8, 25.0 |
| fault `dsc_swap_generator` (`dsc_sign`) | 1 | 2.0 | | 24.8, 26.8 |
| fault `cp_proportional_mirror` (model) | 1 | 2.5 | | 24.8, 27.3 |
| `quasp_comparator` (DRC, LVS, extraction, offset bench with ten samples at each corner, via fault) | 1 + 1 | 0.5 | | 27.3, 27.8 |
| `quasp_dsc` (DRC, LVS, extraction, the DSC behind the multiplexer's schematic) | 3 | 2.8 | | 27.3, 30.2 |

The spacing samples' simulators took 229 to 261 CPU s each, against 181 to 196 s in the run of 64bb4e0: the sensing runs, with the larger DSC drivers and multiplexer and a second reset cycle, took 113 to 126 s of it.

The `model` bench now runs twelve points: the six of the locked rows and six at -40 C (slow process at 1.71 and 1.89 V, typical at 1.71 V, each at 75 and 100 MHz). A point also measures the bias generator, the held gains and the pumps at the ramp band's lock points at -40 and 105 C, which added 27 to 48% to a point in `signoff sim` runs one at a time. Against the run of 2ec440c (78 minutes) the loop, sense and vco benches take less than half their minutes. In the run of 64bb4e0, whose sense decks were still those of 2ec440c, the sense bench's 30 runs took 40.4 minutes against 92.2, so this machine ran about 2.3 times as fast as the one of that run on those decks, and the loop at ff_1v89_m40c, 13.9 minutes against 36 (10.0 CPU minutes in its in-lock run), was no cheaper than that ratio gives.

## Notes

### Faults at their rows

Each fault was applied with `patch -p1` to a copy of the project (`rsync` of the work tree into `build/copies/`, with the GDS that `make layout` draws), and the row's bench was run there and on the clean tree with `signoff sim` at the row's corner. All are schematic runs, the comparator's netlist extracted from its layout.

| Fault, row | Command and corner | Commit | Clean copy | With the fault |
|---|---|---|---|---|
| `dsc_swap_generator`, `dsc_sign_typical` | `signoff sim signoff/quasp.toml dsc_sign --corner tt_1v80_27c` | f385462 | right sign: A-B +39.323 and -56.004 mV | wrong sign: A-B -5.704 and +9.847 mV, so `right_sign` is 0 |
| `cp_proportional_mirror`, `loop_peaking_fast` | `signoff sim signoff/quasp.toml model --corner ff_1v89_m40c --at temp=-40 --at vdd=1.89 --at fref_mhz=75` | the cells of `doc/notes/loop-bandwidth-at-lock.md` | 0.805 dB, ζ 1.351 (model) | 1.976 dB, ζ 0.751 (model) |

With the pumps' gain at lock and 8 proportional units on 40 pF, the same fault at ss_1v71_105c and 100 MHz, the row's earlier point, gave only 1.437 dB (ζ 0.931 against 1.730 clean), so the row moved to the point with the least damping.
