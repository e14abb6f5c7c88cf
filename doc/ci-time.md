# CI time

`.ci/run` draws the layouts, then runs `make test`: `signoff run` of the main configuration `signoff/quasp.toml` with the unit tests beside it, and then the drawn blocks' configurations together. It must finish within 45 minutes on 8 cores, and aims at 30.

## How the time is spent

signoff starts the runs in the order of the rows, the locked rows first, gives each run one core and runs as many at once as there are cores. The locked rows start with the whole-loop rows, so the `loop` bench's three runs start at once. A planted fault reruns its row at every corner and sample after every other check, on `cores // faults` cores each (2 of 8 with three faults), so each fault sits on a short row at the point where it shows: the swap fault on one `dsc_sign` run at tt_1v80_27c, the proportional-mirror fault on one `model` run at ss_1v71_105c and 100 MHz (the project row `loop_peaking_slow`), and the logic fault on the logic bench.

The unit tests run at `nice -n 10` (`BESIDE` in the Makefile) beside the main run. The drawn blocks' configurations run together after it. Beside it at the same lower priority they got too little of a main run that keeps every core busy, and in two runs the drawn DSC's bench, 1.8 minutes alone at tt_1v80_27c, passed its 15-minute time-out at every corner.

## The last CI run

One `.ci/run` on a clean clone of commit 03684ee took 1,520 s (25.3 minutes) on 8 cores, with an empty HOME and nothing else running. It ended SIGNOFF OPEN for `quasp` and `quasp_dsc` and SIGNOFF PASS for `quasp_comparator`, and the 694 unit tests passed (one listed miss) in 12.5 minutes beside signoff.

A run's minutes below are the time from its first file to its last in `build/signoff/`, so they are wall minutes with every core busy. The same run on commit 41cbfa8, whose benches are the same, took 1,457 s with the drawn blocks beside the main run, and every figure of the main run came out the same.

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `loop` | 3 | 28.3 | 73 | 0.0, 13.4 |
| `spacing` | 10 | 32.1 | 57 | 0.0, 6.5 |
| `logic` | 1 | 0.2 | 3 | 0.0, 0.2 |
| `sense` | 30 | 39.4 | 90 | 6.4, 13.0 |
| `vco` | 6 | 7.7 | 36 | 11.7, 14.3 |
| `model` | 12 | 24.8 | 26 | 13.0, 20.7 |
| `frontend` | 4 | 6.1 | 35 with `trimstep` | 13.9, 17.2 |
| `trimstep` | 3 | 5.9 | 35 with `frontend` | 15.6, 17.8 |
| `dsc` | 3 | 9.5 | 20 | 15.8, 19.7 |
| `dsc_sign` | 1 | 1.8 | 4 | 16.8, 18.6 |
| `taps` | 3 | 5.6 | | 17.2, 19.7 |
| fault `cal_step_next` (logic) | 1 | 0.2 | | 20.7, 20.9 |
| fault `dsc_swap_generator` (`dsc_sign`) | 1 | 1.7 | | 20.7, 22.4 |
| fault `cp_proportional_mirror` (model) | 1 | 2.4 | | 20.7, 23.1 |
| `quasp_comparator` (DRC, LVS, extraction, offset bench with ten samples at each corner, via fault) | 1 + 1 | 0.4 | | 23.1, 23.5 |
| `quasp_dsc` (DRC, LVS, extraction, gain bench) | 3 | 2.2 | | 23.1, 25.3 |

The `model` bench now runs twelve points: the six of the locked rows and six at -40 C (slow process at 1.71 and 1.89 V, typical at 1.71 V, each at 75 and 100 MHz). A point also measures the bias generator, the held gains and the pumps at the ramp band's lock points at -40 and 105 C, which added 27 to 48% to a point in `signoff sim` runs one at a time. Against the run of 2ec440c (78 minutes) the loop, sense and vco benches take less than half their minutes. The sense bench's decks did not change, and its 30 runs took 39.4 minutes against 92.2, so this machine ran about 2.3 times as fast as the one of that run on those decks, and the loop at ff_1v89_m40c, 13.4 minutes against 36 (9.8 CPU minutes in its in-lock run), is no cheaper than that ratio gives.

## Notes

### Faults at their rows

Each fault was applied with `patch -p1` to a copy of the project (`rsync` of the work tree into `build/copies/`, with the GDS that `make layout` draws), and the row's bench was run there and on the clean tree with `signoff sim` at the row's corner. All are schematic runs, the comparator's netlist extracted from its layout.

| Fault, row | Command and corner | Commit | Clean copy | With the fault |
|---|---|---|---|---|
| `dsc_swap_generator`, `dsc_sign_typical` | `signoff sim signoff/quasp.toml dsc_sign --corner tt_1v80_27c` | f385462 | right sign: A-B +39.323 and -56.004 mV | wrong sign: A-B -5.704 and +9.847 mV, so `right_sign` is 0 |
| `cp_proportional_mirror`, `loop_peaking_slow` | `signoff sim signoff/quasp.toml model --corner ss_1v71_105c --at fref_mhz=100` | 83865f7 | 0.692 dB, ζ 1.484 (model) | 2.061 dB, ζ 0.730 (model) |

With the fault the same bench at ff_1v89_m40c and 75 MHz, where the clean loop has its least damping (ζ 1.05), gave 2.745 dB, and the CI run of 03684ee gave 2.061 dB and ζ 0.730 at the row's point.
