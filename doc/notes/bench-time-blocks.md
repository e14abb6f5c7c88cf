# Block bench run time

The `trimstep`, `frontend` and `dsc` benches were cut so that CI has room for the spacing bench and the drawn blocks. Each cut was run before and after with `signoff sim signoff/quasp.toml BENCH --corner CORNER -j 1` on the schematic, at tt_1v80_27c and at the corner where the bench was slowest in CI. A run's minutes are the time from its start to its last file in the run folder, as in the CI time record. The machine carried six to eight other simulators during these runs, and a deck that did not change ran up to 18% slower in the later runs, so the minutes are rounded.

## trimstep

### What was cut

- The ten code-step runs (each order of the trim bits at five start offsets, each run 8 to 7 and back) are now one transient that steps 8 to 7 and back twenty times. Each step still gets the same 40 ns segment, and the steady position measured 32 ns after one step is the starting position of the next. The 12 ns start and an operating point are paid once, not ten times.
- The step run's ceiling went from 5 to 10 ps. A bench edge is 125 ps, so an edge still holds twelve steps. The static code runs keep 5 ps. At 10 ps they moved single code steps by up to 0.1 ps at ff_1v89_m40c, the lsb by 1% and the dnl by 0.045 lsb.
- The coarser ceiling delays codes 7 and 8 alike by 0.45 to 0.8 ps, so the settling check now places the static table on the step run's first segment, which starts settled at code 8 as the static runs do.

At ss_1v71_105c a 30 ns segment was tried first. A step from 7 to 8 was then still 0.92 ps from the static table's code 8 at the end of its segment, where the bench allows a quarter lsb (0.91 ps), and the run failed its own settling check, so the segment stayed at 40 ns.

### What moved

The lsb and dnl come from the same static runs as before and did not move.

| Figure | tt_1v80_27c before | after | ss_1v71_105c before | after | ff_1v89_m40c before | after |
|---|---|---|---|---|---|---|
| lsb_ps | 2.731 | 2.731 | 3.616 | 3.616 | 1.947 | 1.947 |
| dnl_lsb | 0.450 | 0.450 | 0.431 | 0.431 | 0.458 | 0.458 |
| excess_ps | 1.053 | 1.063 | 1.900 | 1.887 | 0.696 | 0.699 |
| Minutes | 12.9 | 7.5 | 12.9 | 7.4 | 13.3 | 7.8 |

- One step run of the old kind at 10 ps (bit 3 lagging, last offset, tt_1v80_27c) gave 1.06 ps of excess against 1.053 at 5 ps.
- The worst step is still 7 to 8 with bit 3 lagging at every offset, and the five offsets differ by at most 0.06 ps.
- In the chain, a step from 8 to 7 can start while the bias still settles from the step before. At ss_1v71_105c those steps now move an edge by up to 0.31 ps past the old position, against 0.05 ps from a settled start. The worst figure is not set by them.
- The ff_1v89_m40c figures before the cut are from the CI run of the CI time record, on a busier machine.

## frontend

### What was cut

The PFD run holds each phase offset for one reference cycle in place of two. Over both cycles at tt_1v80_27c the up-minus-down width at each offset agreed within 0.02 ps, and the overlap at zero offset within 0.08 ps. The PFD run is 101 ns in place of 171 ns, 10,300 time points in place of 17,456.

Cutting the divider runs from 32 to 20 cycles was tried and dropped. The TSPC divider's maximum toggle rate at tt_1v80_27c rose by one fine step, from 6571 to 6643 MHz, because the shorter run missed a late failure.

### What moved

| Figure | tt_1v80_27c before | after |
|---|---|---|
| pfd_reset_ps | 200.537 | 200.441 |
| pfd_reset_ps, -40 C | 190.359 | 190.304 |
| pfd_gain_ok | 1 | 1 |
| lock_vctrl_v | 0.83522 | 0.83499 |
| Minutes, 27 and -40 C | 4.6, 5.0 | 4.4, 4.3 |

The loop fit's band search and lock point, which the bench calls first, changed between the two tt runs. The lock vctrl moved by 0.2 mV with it, and so did the pump currents and the bias. Of the reset move at 27 C, 0.04 ps is the cycle dropped (the first of the two cycles read 200.498 ps), and the rest follows the lock point.

At ss_1v71_105c and -40 C, the bench's slowest run, the PFD run alone was run both ways at that run's lock point (band 7, vctrl 0.6165 V). It took 64 s with two cycles and 36 s with one. The reset pulse read 219.340 and 219.208 ps, the gain stayed within 10% at every offset, and the widths moved by at most 0.01 ps. The whole bench took 5.7 and 4.8 minutes at ss_1v71_105c and -40 C, and 4.1 and 4.3 minutes at 105 C, in two runs that both had the one-cycle PFD run, with the fit changing between them. Most of a run is the fit's search and lock point (1.5 to 3 minutes) and the divider sweeps (about 1 minute).

## dsc

### What was cut

The 600 MHz DAC runs no longer read code 0x80, which only the 800 MHz step at zero uses. That is seven DAC transients in place of eight, and every printed figure is the same.

### What was tried

- trtol=25 on the DAC runs cut their time by 27% at tt_1v80_27c (no rejected steps, 1,610 time points in place of 2,147) and moved A-B at full scale by 0.06%. At ff_1v89_m40c the same run took 32% longer: the longer steps needed 9.7 Newton iterations for each accepted step, against 7.2. It was dropped.
- A 25 ps ceiling on the DAC runs at ff_1v89_m40c cut their time by 8% and moved A-B at full scale by 0.002 mV. Its effect at tt_1v80_27c was not measured, so the ceiling stays at 50 ps.
- KLU gave the same time points and the same time, on a DAC run and on a sign run at tt_1v80_27c (124 s either way for the sign run).

### What it leaves

The two sign runs at the 5 ps ceiling take 3.5 to 4.5 minutes a corner, about half of the bench, and the seven DAC runs take 4 to 6 minutes. The bench cannot reach 2 to 3 minutes a run without a cut in the sign runs themselves.

| Corner | Minutes before | after |
|---|---|---|
| tt_1v80_27c | 8.3 | 7.7 |
| ff_1v89_m40c | 10.2 | 9.8 |

### Second cut

- The sign runs are the `sense` deck and take its cuts.
- The seven offset DAC runs take no decision, so they end at the latch clock. At 800 MHz a run is 44.7 ns in place of 51.6 ns, at 600 MHz 59.3 ns in place of 68.5 ns, with 13% fewer time points and Newton iterations.
- The four 800 MHz DAC runs of tt_1v80_27c, run by hand as for `sense`, took 85.5 CPU seconds before and 69.7 s after.

Every figure at tt_1v80_27c with the extracted comparator, before and after, moved by at most one digit in its last place: A-B at +5 ps 39.331 and 39.330 mV, at -5 ps -55.987 and -55.988 mV, gain 9.532 mV/ps, offset -0.874 ps, DAC steps 0.2504 ps at 800 MHz and 0.3310 and 0.3311 ps at 600 MHz, superposition 0.260 lsb, DNL 0.161 lsb.

| Corner | Minutes, extracted comparator | Minutes, schematic |
|---|---|---|
| tt_1v80_27c | 9.3 before, 5.8 after | 4.6 after |
| ss_1v71_105c | 6.7 after | 3.7 after |
| ff_1v89_m40c | 8.9 after | 6.0 after |

These minutes run from a run's first deck to its last file. The extracted runs after the cut ran two at a time and the schematic runs one at a time, while the machine's load average moved between 5 and 7 on its 8 cores, so the rows differ mostly by load. By Newton iterations the cut takes about a tenth of the bench, which stays well above the plan's 2 minutes a run.

## sense

### What was cut

- Reset went from four ring cycles to two, and the wait from the stop edge to the latch clock from three cycles to one. Reset holds both caps at one level from the operating point on, and A-B read 0.0000 mV at the run edge either way. After the stop edge A-B settles within 1 uV in 0.94 ns at all three corners, so the sample 0.1 ns before the latch clock (1.15 ns after the stop edge) takes the settled value.
- The read of `cmp` moved from 1.25 ns to 4 ns after the latch clock for the drawn comparator (`doc/notes/layout-comparator-timing.md`), which gives back 2.3 ns.
- A run is 48.9 ns in place of 51.6 ns, 11,216 time points in place of 11,829 and 38,065 Newton iterations in place of 40,205, 5% fewer of each. The 5 ps ceiling, the 32 cycles of integration and both decisions stay.

### What moved

Samples 1 and 2 at tt_1v80_27c with the extracted comparator, before and after:

| Figure | Sample 1 before | after | Sample 2 before | after |
|---|---|---|---|---|
| ab_pos_mv | 49.765 | 49.765 | 12.715 | 12.714 |
| ab_neg_mv | -43.091 | -43.092 | -83.373 | -83.374 |
| gain_mv_per_ps | 9.286 | 9.286 | 9.609 | 9.609 |
| offset_ps | 0.359 | 0.359 | -3.677 | -3.677 |

### Minutes

The load on the machine moved a run's CPU time by more than the cut, so both decks of sample 1 at tt_1v80_27c were also run by hand (`ngspice -b`), one after the other on one core, at a load average of about 6. The old deck took 179.6 CPU seconds for its two decisions and the new one 149.5 s. Only 5% of that 17% is the shorter run, and the rest is the load, since the new deck's two decisions alone differed by 12% (78.0 and 69.0 s).

Under `signoff sim` with the extracted comparator, ten samples at ss_1v71_105c took 2,265 CPU seconds (3.8 minutes a run, `-j 3`), and ten at each of tt_1v80_27c and ff_1v89_m40c 3,284 s (2.7 minutes a run, `-j 2`), at load averages of 5 to 7. The thirty runs took 92 CPU minutes, against the plan's 90, on a machine that was never quiet. The ceiling sets the time points, three quarters of a decision is spent evaluating devices (67 of 89 s in the old deck), and the integration is 40 of the 48.9 ns, so without a coarser ceiling or a shorter integration there is little left to cut.
