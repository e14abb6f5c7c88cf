# CI time

`.ci/run` draws the layouts, then runs `make test`: `signoff run` of the main configuration `signoff/quasp.toml` with the unit tests beside it, and then the drawn blocks' configurations together. It must finish within 45 minutes on 8 cores, and aims at 30.

## How the time is spent

signoff starts the runs in the order of the rows, the locked rows first, gives each run one core and runs as many at once as there are cores. The locked rows start with the whole-loop rows, so the `loop` bench's three runs start at once. A planted fault reruns its row at every corner and sample after every other check, on `cores // faults` cores each (2 of 8 with three faults), so each fault sits on a short row at the point where it shows: the swap fault on one `dsc_sign` run at tt_1v80_27c, the proportional-mirror fault on one `model` run at ss_1v71_105c and 100 MHz (the project row `loop_peaking_slow`), and the logic fault on the logic bench.

The unit tests run at `nice -n 10` (`BESIDE` in the Makefile) beside the main run. The drawn blocks' configurations run together after it. Beside it at the same lower priority they got too little of a main run that keeps every core busy, and in two runs the drawn DSC's bench, 1.8 minutes alone at tt_1v80_27c, passed its 15-minute time-out at every corner.

## The last CI run

One `.ci/run` on a clean clone of commit 64bb4e0 took 1,597 s (26.6 minutes) on 8 cores, with an empty HOME and nothing else running. It ended SIGNOFF OPEN for `quasp` and `quasp_dsc` and SIGNOFF PASS for `quasp_comparator`, and the 695 unit tests passed (one listed miss) in 12.2 minutes beside signoff.

A run's minutes below are the time from its first file to its last in `build/signoff/`, so they are wall minutes with every core busy. The run of 03684ee, whose benches differ only in how the fit's lock search takes close points, took 1,520 s, and the run of 41cbfa8, with the drawn blocks beside the main run, 1,457 s.

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `loop` | 3 | 29.2 | 73 | 0.0, 13.9 |
| `spacing` | 10 | 33.6 | 57 | 0.0, 6.8 |
| `logic` | 1 | 0.2 | 3 | 0.0, 0.2 |
| `sense` | 30 | 40.4 | 90 | 6.7, 13.6 |
| `vco` | 6 | 8.8 | 36 | 12.2, 15.1 |
| `model` | 12 | 25.7 | 26 | 13.5, 21.9 |
| `frontend` | 4 | 5.8 | 35 with `trimstep` | 14.7, 17.6 |
| `trimstep` | 3 | 6.4 | 35 with `frontend` | 16.1, 18.5 |
| `dsc` | 3 | 10.3 | 20 | 16.4, 20.5 |
| `dsc_sign` | 1 | 2.0 | 4 | 17.5, 19.5 |
| `taps` | 3 | 6.4 | | 17.6, 20.6 |
| fault `cal_step_next` (logic) | 1 | 0.2 | | 21.9, 22.1 |
| fault `dsc_swap_generator` (`dsc_sign`) | 1 | 1.9 | | 21.9, 23.8 |
| fault `cp_proportional_mirror` (model) | 1 | 2.6 | | 21.9, 24.5 |
| `quasp_comparator` (DRC, LVS, extraction, offset bench with ten samples at each corner, via fault) | 1 + 1 | 0.4 | | 24.6, 25.0 |
| `quasp_dsc` (DRC, LVS, extraction, gain bench) | 3 | 2.0 | | 24.6, 26.6 |

The `model` bench now runs twelve points: the six of the locked rows and six at -40 C (slow process at 1.71 and 1.89 V, typical at 1.71 V, each at 75 and 100 MHz). A point also measures the bias generator, the held gains and the pumps at the ramp band's lock points at -40 and 105 C, which added 27 to 48% to a point in `signoff sim` runs one at a time. Against the run of 2ec440c (78 minutes) the loop, sense and vco benches take less than half their minutes. The sense bench's decks did not change, and its 30 runs took 40.4 minutes against 92.2, so this machine ran about 2.3 times as fast as the one of that run on those decks, and the loop at ff_1v89_m40c, 13.9 minutes against 36 (10.0 CPU minutes in its in-lock run), is no cheaper than that ratio gives.

## Notes

### Faults at their rows

Each fault was applied with `patch -p1` to a copy of the project (`rsync` of the work tree into `build/copies/`, with the GDS that `make layout` draws), and the row's bench was run there and on the clean tree with `signoff sim` at the row's corner. All are schematic runs, the comparator's netlist extracted from its layout.

| Fault, row | Command and corner | Commit | Clean copy | With the fault |
|---|---|---|---|---|
| `dsc_swap_generator`, `dsc_sign_typical` | `signoff sim signoff/quasp.toml dsc_sign --corner tt_1v80_27c` | f385462 | right sign: A-B +39.323 and -56.004 mV | wrong sign: A-B -5.704 and +9.847 mV, so `right_sign` is 0 |
| `cp_proportional_mirror`, `loop_peaking_slow` | `signoff sim signoff/quasp.toml model --corner ss_1v71_105c --at fref_mhz=100` | 83865f7 | 0.692 dB, ζ 1.484 (model) | 2.061 dB, ζ 0.730 (model) |

With the fault the same bench at ff_1v89_m40c and 75 MHz, where the clean loop has its least damping (ζ 1.05), gave 2.745 dB, and the CI runs of 03684ee and 64bb4e0 gave 2.061 dB and ζ 0.730 at the row's point.
