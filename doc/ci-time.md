# CI time

`.ci/run` draws the layouts, then runs `make test`: `signoff run` of the main configuration `signoff/quasp.toml`, with the drawn blocks' configurations and the unit tests beside it. It must finish within 45 minutes on 8 cores, and aims at 30.

## How the time is spent

signoff starts the runs in the order of the rows, the locked rows first, gives each run one core and runs as many at once as there are cores. The locked rows now start with the whole-loop rows, so the `loop` bench's three runs, the longest of the main run, start at once. A planted fault reruns its row at every corner and sample after every other check, on `cores // faults` cores each (2 of 8 with three faults), so a fault must sit on a short row at the point where it shows.

The drawn blocks' configurations and the unit tests run at `nice -n 10` (`BESIDE` in the Makefile), so they take only the cores that the main run leaves idle. In the CI run of 2ec440c below they took about 20 minutes (`quasp_dsc`), under 1 (`quasp_comparator`, whose offset row now runs three times the samples) and 10.8 (the unit tests, about 8 of them in the transistor search-step test).

## The last CI run

One `.ci/run` on a clean clone of commit 2ec440c took 4,661 s (78 minutes) on 8 cores, with an empty HOME. It ended SIGNOFF OPEN for `quasp` and `quasp_dsc` and SIGNOFF PASS for `quasp_comparator`, and the 544 unit tests passed (one listed miss) in 10.8 minutes beside signoff.

signoff gives each run one core, so a run's minutes below are the time from its first file to its last in `build/signoff/`. These are wall minutes on a loaded machine. A bench's own count of its simulators' CPU time (ngspice's `rusage`, or Python's `resource` over its child processes) is lower, and the figure to budget with: the `model` runs of that CI run took 26 CPU minutes by the bench's own count and the `vco` runs 23. The load moves even the own count: the `sense` bench's runs without mismatch took 3.1 to 4.4 CPU minutes each at load averages of 4 to 8 (`doc/notes/bench-time-sign.md`).

| Stage or bench | Runs | Minutes, all runs | Plan's budget | Started, ended (minutes into the run) |
|---|---|---|---|---|
| `quasp_comparator` (DRC, LVS, extraction, offset bench, via fault) | 1 + 1 | under 1 | | 0.1, 0.6 |
| `quasp_dsc` (DRC, LVS, extraction, gain bench) | 3 | about 20 | | 0.1, 9.1 |
| `vco` | 6 | 36.8 | 36 | 0.1, 8.2 |
| `model` | 6 | 41.1 | 26 | 0.1, 12.3 |
| `spacing` | 10 | 49.6 | 57 | 7.4, 17.7 |
| `sense` | 30 | 92.2 | 90 | 13.3, 29.1 |
| `loop` | 3 | 73.4 | 73 | 25.9, 61.5 |
| `logic` | 1 | 0.3 | 3 | 27.1, 27.4 |
| `frontend` | 4 | 13.7 | 35 with `trimstep` | 27.4, 33.0 |
| `trimstep` | 3 | 19.5 | 35 with `frontend` | 29.1, 37.9 |
| `dsc` | 3 | 24.1 | 20 | 31.7, 45.3 |
| `taps` | 3 | 7.1 | | 37.0, 41.0 |
| fault `cal_step_next` (logic) | 1 | 0.4 | | 61.5, 61.9 |
| fault `cp_proportional_mirror` (model) | 6 | about 27 | | 61.5, 77.7 |
| fault `dsc_swap_generator` (dsc) | 3 | about 24 | | 61.5, 76.3 |

Against the run of commit 71589c0 (89 minutes, `spacing` not in it), the loop fell from 81.4 to 73.4 minutes and the model runs from 43.4 to 41.1 (`doc/notes/bench-time-loop.md`, `bench-time-model.md`), and the `spacing` bench came in at 49.6 minutes for ten samples (`doc/notes/spacing-bench-runtime.md`). The loop bench prints the CPU minutes of its start and in-lock runs together: 13.8, 11.5 and 26.3 at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c. The drawn comparator's extracted netlist costs little of that. The ff_1v89_m40c in-lock deck of this run, run by hand twice side by side with nothing changed but the comparator's netlist (schematic, or as `signoff extract` writes it) and timed by ngspice's `rusage`, took 19.9 CPU minutes with the extracted netlist against 18.7 with the schematic. Both runs had the same time points and Newton iterations within 0.3%, and the phase nodes, not the comparator's, set the step. The extracted comparator's eight resistor segments, against the schematic's three resistors, make each iteration about 6% dearer. The main run took 22.75 minutes in CI by its files' times, so the machine ran about 14% slower than in that comparison.

In that run one chain set the time. The loop runs started after the 30 sense samples, 26 minutes in, and the loop at ff_1v89_m40c took about 36 minutes, 26 of them in the whole-deck start and in-lock runs, whose step the ring's phase edges set. From 41 to 61 minutes that run was alone on the machine. The faults waited for every other check, and the proportional-mirror fault's six model runs and the DSC fault's three whole `dsc` runs then took about 16 minutes on their share of the cores.

## Changes since that run

- The locked rows start with the whole-loop rows (commit 92985be), so the loop at ff_1v89_m40c starts at once instead of 26 minutes in.
- The swap fault reruns the `dsc_sign` bench at the typical corner alone (row `dsc_sign_typical`), two decisions, in place of the whole `dsc` bench with its seven offset DAC runs and its current deck.
- The proportional-mirror fault reruns one model run, at ss_1v71_105c with a 100 MHz reference (the project row `loop_peaking_slow`), in place of six.
- The drawn blocks' configurations and the unit tests run at a lower priority beside the main run.
- The `sense`, `dsc` and `dsc_sign` benches hold reset for one output period in place of two (`doc/notes/bench-time-sign.md`).
- The `dsc` bench takes the sign bench's two decisions for its sign, gain and offset, and refers its DAC steps to that gain, so each corner runs the +5 / -5 ps pair once. The `dsc_sign` bench runs at the typical corner only, for the swap fault's row. The two benches take about 29 CPU minutes in place of 33 (`doc/notes/bench-time-sign.md`).
- The `taps` bench starts its first segment three periods into the run in place of six, 10.5% fewer time points in its deck (`doc/notes/bench-time-taps.md`).
- The fit runs its tracking oscillator points in one ngspice session per temperature, which takes 7 to 12% off a `model` run with every figure the same (`doc/notes/bench-time-model.md`). The `loop` bench and the benches that find their lock point through the fit share it.
- The comparator's offset row runs its ten samples at every corner, three times its cost in that run.

The faults' reruns now hold one `dsc_sign` run at tt_1v80_27c, 4.2 to 5.3 CPU minutes by its own count in two `signoff sim` runs of the same decks, the second on commit f385462, at load averages of 5 to 7, one `model` run of 5.2 CPU minutes at ss_1v71_105c and 100 MHz (`signoff sim` of commit d593a15 at load averages of 5 to 8), and the logic bench. The `dsc_sign` run is over the plan's 4 CPU minutes, because its decisions run to the sequencer's read of `cmp` at the 5 ps ceiling that the DSC needs (`doc/notes/bench-time-sign.md`). With the swap fault applied to a copy of commit f385462, the run at tt_1v80_27c read the wrong sign, A-B -5.704 mV at +5 ps and +9.847 mV at -5 ps, as before.

## Notes

### Faults at their rows

Each fault was applied with `patch -p1` to a copy of the project (`rsync` of the work tree into `build/copies/`, with the GDS that `make layout` draws), and the row's bench was run there and on the clean tree with `signoff sim` at the row's corner. All are schematic runs, the comparator's netlist extracted from its layout.

| Fault, row | Command and corner | Commit | Clean copy | With the fault |
|---|---|---|---|---|
| `dsc_swap_generator`, `dsc_sign_typical` | `signoff sim signoff/quasp.toml dsc_sign --corner tt_1v80_27c` | f385462 | right sign: A-B +39.323 and -56.004 mV | wrong sign: A-B -5.704 and +9.847 mV, so `right_sign` is 0 |
| `cp_proportional_mirror`, `loop_peaking_slow` | `signoff sim signoff/quasp.toml model --corner ss_1v71_105c --at fref_mhz=100` | d593a15 | 1.163 dB, ζ 1.077 (model) | 4.204 dB, ζ 0.423 (model) |

The point for the peaking row came from the model bench run on the copy with the fault at each corner and reference (`SIGNOFF_CORNER=CORNER SIGNOFF_FREF_MHZ=REF python3 benches/model.py`, model fitted from schematic block benches, the code of commit c9fdffe with the cells of df43713). The fault fails 1.5 dB at all six, and most at slow process and 105 C with 100 MHz, where the clean loop also peaks most (1.18 dB in the CI run of 2ec440c, 1.163 dB above).

| Peaking with the fault, model | 75 MHz | 100 MHz |
|---|---|---|
| tt_1v80_27c | 2.150 dB | 3.289 dB |
| ss_1v71_105c | 2.351 dB | 4.204 dB |
| ff_1v89_m40c | 1.806 dB | 2.134 dB |
