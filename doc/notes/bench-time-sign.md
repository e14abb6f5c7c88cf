# Sensing bench run time and the sign bench

The swap fault used to rerun the whole `dsc` bench at three corners after every other check, and the `sense` bench ran over its plan of 90 CPU minutes for its 30 samples. The DSC's nominal sign pair now has a bench of its own, `dsc_sign`, which the swap fault reruns, and the `sense`, `dsc` and `dsc_sign` benches hold reset for one output period instead of two.

Every run below is a schematic run with the drawn comparator's extracted netlist, through `signoff sim signoff/quasp.toml BENCH --corner CORNER` (`--samples 0` for the `sense` bench without mismatch, `--samples 2` for its first two mismatch samples). CPU minutes are each bench's own count of its simulators' CPU time, which it prints on stderr. Other work shared the machine at load averages of 4 to 8 on its 8 cores, and the load moved a run's CPU time by more than the cuts (3.1 and 4.2 CPU minutes for two runs of nearly the same `sense` deck), so time points are given too; they do not depend on the load.

## The sign bench

`benches/dsc_sign.spice` is the `sense` deck without mismatch as a plain ngspice deck. It takes vdd from the corner's header, its parameters are the skew of ph1 and the offset code, and `benches/dsc_sign.py` sets them for two decisions, +5 ps at code 0x00 and -5 ps at 0x80, through `quasp/spice.py`'s `bench_deck`, as the trim and tap benches set theirs, and reads the result. The deck's control timing is the sequencer's from the run edge on: 16 + 16 periods of integration, the latch clock on the falling cal_clk edge eight output periods after the run ends, and `cmp` taken on the next rising edge, eight periods later. Reset is cut to one period as in the `sense` bench.

| Corner | A-B at +5 ps, 0x00 | A-B at -5 ps, 0x80 | Right sign | Time points a decision | CPU minutes |
|---|---|---|---|---|---|
| tt_1v80_27c | 39.323 mV | -56.004 mV | yes | 14,303 | 6.5 |
| ss_1v71_105c | 33.788 mV | -38.240 mV | yes | 14,303 | 6.5 |
| ff_1v89_m40c | 51.837 mV | -74.155 mV | yes | 14,303 | 8.1 |

These are runs of commit d593a15. The `sense` bench without mismatch reads A-B one period after the run ends, and there it read 39.330, 33.79 and 51.836 mV at +5 ps, so A-B holds through the product's 10 ns wait to within 10 uV.

The bench takes 21 CPU minutes over the three corners in these runs, against an aim of about 4. A decision runs 63.5 ns against the `sense` bench's 47.7 ns, because the latch clock and the read sit where the sequencer puts them, and the 5 ps ceiling that the DSC's 156 ps pulses need sets the time points over the whole run. A `sense` decision took 76.6 CPU seconds by ngspice's own count for 11,216 time points at a load average of about 5, so `dsc_sign` would take about 3.3 CPU minutes a corner at that load, 10 over the three corners. Nothing in the deck's run can be cut without a coarser ceiling, a shorter integration or an earlier read.

With the swap fault the bench reads the wrong sign at tt_1v80_27c: A-B -5.704 mV at +5 ps and +9.847 mV at -5 ps (`doc/ci-time.md`).

## sense

### What was cut

Reset went from two output periods to one. Reset holds both caps at one level from the operating point on, and the run edge keeps its place 0.45 ns after a ph0 edge, so the first integrated pair is taken on the same edge of pc. A decision is 47.7 ns in place of 48.9 ns, 10,930 time points in place of 11,216.

### What moved

Nothing moved in its last printed digit. Before is commit df43713, after is commit 63c651f (d593a15 at ss_1v71_105c and ff_1v89_m40c, with the same bench).

| Run | ab_pos_mv | ab_neg_mv | gain_mv_per_ps | offset_ps |
|---|---|---|---|---|
| tt_1v80_27c, no mismatch, before and after | 39.330 | -55.997 | 9.533 | -0.874 |
| ss_1v71_105c, no mismatch, before and after | 33.790 | -38.252 | 7.204 | -0.310 |
| ff_1v89_m40c, no mismatch, before and after | 51.836 | -74.159 | 12.600 | -0.886 |
| tt_1v80_27c, sample 1, before and after | 49.765 | -43.092 | 9.286 | 0.359 |
| tt_1v80_27c, sample 2, before and after | 12.714 | -83.374 | 9.609 | -3.677 |

The samples' before figures are those of the earlier cut (`doc/notes/bench-time-blocks.md`), whose cells and deck this bench kept until the cut.

### Minutes

The cut takes 2.5% of the time points, less than the load moves a run. The two decks of ss_1v71_105c without mismatch, run by hand one after the other on one core (`ngspice -b`) at a load average of 6 to 7, took 218.9 CPU seconds before, 224.2 s after and 215.5 s before again. Under `signoff sim` the runs without mismatch took 3.1 (before) and 4.2 (after) CPU minutes at ss_1v71_105c, 3.7 and 4.4 at ff_1v89_m40c, and samples 1 and 2 after the cut 3.3 and 3.8 at tt_1v80_27c. Scaled by time points, the 92 minutes of the CI run of 2ec440c would be about 90.

### Tried and dropped

- Smooth phase sources. The three phase sources set four breakpoints a period each, and each breakpoint cuts the next step to a tenth, which costs about 1,400 of a decision's 11,216 time points. Sources of the form 0.9 (1 + tanh(6 sin(2π f (t - t0)))), with the pulses' mid crossings and edge rate, set none: 9,818 time points and 11.5% fewer Newton iterations at tt_1v80_27c. A-B at +5 ps moved from 39.330 to 39.980 mV, more than the 0.5 mV by which a 2.5 ps ceiling moves it, so the pulse sources stay.
- Device bypass (`.options bypass=1`) moved A-B at +5 ps by 1.4 mV and saved no time.
- KLU gave the same time points and Newton iterations as the default solver, and 10% less time in one pair of runs, within the load's spread; the earlier cut saw no gain from it either.

## dsc

### What was cut

- The gain pair (+5 ps at 0x00, -5 ps at 0x80) ends at the latch clock, since its decisions now belong to `dsc_sign` and the bench reads only A-B from it. `right_sign` is no longer printed here.
- Reset is one output period, through the `sense` bench's schedule, in the pair and in the seven offset DAC runs.

### What moved

Every printed figure at tt_1v80_27c is the same before (commit df43713) and after (commit d593a15): A-B at +5 ps 39.330 mV and at -5 ps -55.988 mV, gain 9.532 mV/ps, offset -0.874 ps, DAC steps 0.2504 ps up and down at 800 MHz and 0.3311 and 0.3310 ps at 600 MHz, step at zero 0.0000 ps, superposition 0.260 lsb, monotonic, DNL 0.161 lsb.

| Runs at tt_1v80_27c | Time points before | after |
|---|---|---|
| Gain pair | 2 x 11,216 | 2 x 9,964 |
| Four DAC runs at 800 MHz | 7,386 | 7,182 |
| Three DAC runs at 600 MHz | 6,396 | 6,219 |
| DAC currents | 1,226 | 1,226 |
| Bench | 37,440 | 34,555 |

That is 7.7% fewer time points. The two runs took 8.6 and 7.0 CPU minutes at load averages of 6 to 8. Scaled by time points, the 24.1 minutes of that CI run would be about 22, still over the plan's 20: the gain pair is now 58% of the bench, and it needs the 5 ps ceiling and the whole integration.

## One pair for the sign, the gain and the DAC

### What changed

The `dsc` bench ran the same +5 / -5 ps pair as `dsc_sign` a second time, ending at the latch clock, for its gain, its offset and the ps of its offset DAC steps. The DAC steps are A-B steps divided by the gain, and a bench measures every figure it prints in its own run, so the gain has to come from the bench that runs the DAC. The `dsc` bench therefore now takes the sign bench's two decisions itself (`dsc_sign.decide`) and prints the sign, A-B, gain and offset of that pair before its DAC figures. The rows `dsc_sign` (every corner) and `dsc_gain` read `dsc.right_sign` and `dsc.gain_mv_per_ps`. The `dsc_sign` bench keeps the two decisions alone for the row `dsc_sign_typical`, which the swap fault reruns, so it runs at tt_1v80_27c only and the fault's rerun is unchanged.

Moving the DAC runs into `dsc_sign` instead would run the pair once at each corner too, but the fault would then rerun the seven DAC runs with it, about 2.7 CPU minutes more after every other check.

### What moved

The gain and offset now come from A-B 0.1 ns before the sequencer's latch clock, eight periods after the run ends, in place of one period after it. Both runs are `signoff sim signoff/quasp.toml dsc --corner tt_1v80_27c` (schematic, extracted comparator, no mismatch, seed 1), before on commit fb54657 and after on commit f385462.

| Figure | Before | After |
|---|---|---|
| right_sign | (not printed) | 1 |
| ab_pos_mv | 39.330 | 39.323 |
| ab_neg_mv | -55.988 | -56.004 |
| gain_mv_per_ps | 9.532 | 9.533 |
| offset_ps | -0.874 | -0.875 |
| dac_step_up_800_ps, dac_step_down_800_ps | 0.2504, 0.2504 | 0.2504, 0.2504 |
| dac_step_up_600_ps, dac_step_down_600_ps | 0.3311, 0.3310 | 0.3310, 0.3310 |
| dac_zero_step_ps, dac_superposition_lsb, dac_dnl_lsb | 0.0000, 0.260, 0.161 | 0.0000, 0.260, 0.161 |

The gain is the same within one count of its last printed digit. At ss_1v71_105c and ff_1v89_m40c the `dsc` bench of commit f385462 decided both signs right, with A-B of 33.788 and -38.240 mV and of 51.837 and -74.155 mV (the `dsc_sign` figures of commit d593a15), gains of 7.203 and 12.599 mV/ps, and DAC steps of 0.2359 / 0.2359 and 0.2776 / 0.2775 ps at 800 MHz, in 6.9 and 9.5 CPU minutes at a load average of about 5. The DAC's other figures at those corners were 0.3119 / 0.3119 and 0.3623 / 0.3622 ps at 600 MHz, superposition 0.282 and 0.268 lsb, monotonic, DNL 0.163 and 0.158 lsb, and a step at zero of 0.0000 ps. A-B falls by 7 uV at +5 ps and by 16 uV at -5 ps over the eight periods, which moves the gain from 9.5318 to 9.5327 mV/ps and the step up at 600 MHz by 0.0001 ps. The A-B figures are those of the `dsc_sign` bench on commit d593a15, as the decisions are the same deck.

### Time

| Runs at tt_1v80_27c | Time points before | after |
|---|---|---|
| `dsc`: pair | 2 x 9,964 | 2 x 14,303 |
| `dsc`: DAC runs and currents | 14,627 | 14,627 |
| `dsc`: bench | 34,555 | 43,233 |
| `dsc_sign` | 28,606 | 28,606 |

Over the three corners the two benches now run 158,305 time points in place of 189,483, 16% fewer, since `dsc_sign` runs at one corner. At tt_1v80_27c the `dsc` bench took 5.6 CPU minutes before (load average about 5) and 8.8 after (load average 6 to 7), and `dsc_sign` took 5.3 and 4.2 in two runs of the same decks, the second on commit f385462. By its files' times the pair to the latch clock was about 2.9 of the 5.6 minutes before, so with 5.3 for a `dsc_sign` run the three corners come to about 29 CPU minutes in place of 33, and the fault's rerun stays one `dsc_sign` run.
