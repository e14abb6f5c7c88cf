# Sense bench run time

The `sense` bench is the largest in CI, about 3 CPU minutes a sample and 90 over its 30 samples. Its row, `sense_sign`, reads one thing: `cmp` at the read after each of the two decisions, +5 ps and -5 ps at offset code 0x00. A-B, the gain and the offset that the bench also prints come from the same two runs and cost nothing more. We profiled one sample to find what else a run spends its time on.

## Runs

- `signoff sim signoff/quasp.toml sense --corner tt_1v80_27c --samples 2 -j 1` on commit fb54657 (schematic, extracted comparator) took 3.0 and 2.8 CPU minutes for samples 1 and 2 at a load average of 3 to 4. It read A-B of 49.765 and -43.092 mV (gain 9.286 mV/ps, offset 0.359 ps) on sample 1 and 12.714 and -83.374 mV (9.609 mV/ps, -3.677 ps) on sample 2, as in the earlier cuts (`doc/notes/bench-time-sign.md`).
- The deck of sample 1 from that run, run again by hand with `rusage all` after each transient (`ngspice -b`, one core), gave the profile below.

## Profile of one sample

| Per decision | +5 ps | -5 ps |
|---|---|---|
| Accepted time points | 10,930 | 10,930 |
| Rejected time points | 0 | 0 |
| Newton iterations | 37,127 | 37,131 |
| Transient time | 57.2 s | 64.8 s |
| Device evaluation | 41.4 s | 47.3 s |
| Matrix factor and solve | 10.3 s | 11.4 s |
| Truncation error | 1.4 s | 1.6 s |

The operating point takes under 0.1 s and the deck's parsing and setup 1.7 s for both decisions. Three quarters of the time is spent evaluating about 420 devices (the mux, the DSC, the extracted comparator, the bench drivers and the logic load on `cmp`), at 3.4 iterations a time point.

### What sets the step

Of a decision's 10,929 steps, 8,675 are at the 5 ps ceiling. The other 2,254 all come from source breakpoints: 1,757 start within 20 ps after a source corner, where ngspice cuts the step to a tenth and lets it double back to the ceiling, 389 end on a corner, and the last 108 are the first steps of the run and steps at a corner itself. The three phase sources have four corners a period each and give nearly all of them. No node's truncation error sets a step below the ceiling anywhere in the run, not even in the DSC's 156 ps pulses or in the comparator's regeneration.

### Where in a decision

| Part | Span | Time points |
|---|---|---|
| Before the select edge | 0 to 0.95 ns | 215 |
| Reset | 0.95 to 2.2 ns | 292 |
| First half of the integration | 2.2 to 22.2 ns | 4,582 |
| Second half | 22.2 to 42.2 ns | 4,582 |
| Stop to latch clock | 42.2 to 43.45 ns | 292 |
| Latch clock to read of `cmp` | 43.45 to 47.45 ns | 919 |
| After the read | 47.45 to 47.65 ns | 47 |

The integration is the sequencer's 16 + 16 periods and 84% of the points. Reset and the wait before the latch clock are one period each, as cut before. `cmp` settled 0.85 and 0.92 ns after the latch clock in samples 1 and 2, and the slowest change seen in all 30 samples was 1.62 ns (`doc/notes/drawn-vs-schematic.md`), so the read at 4 ns keeps a margin of about 2.5. A read at twice the slowest would save 1.4% of the points.

## Tried and dropped

- **Sources without breakpoints.** The three phase sources were written as behavioural sources with the same trapezoid (60 ps edges, the same mid crossings), which set no breakpoints. A decision then took 9,568 time points and 33,005 iterations, 12% and 11% fewer, but A-B moved from 49.765 to 50.883 mV at +5 ps and from -43.092 to -41.434 mV at -5 ps. The short steps at the corners therefore carry about 1 mV of A-B, twice what a 2.5 ps ceiling moves it, and the pulse sources stay. The behavioural sources also cost more for each iteration, 95 s for a decision at a load average of about 6.5.
- **KLU.** The deck with `.options klu`, run by hand side by side with the default solver, had the same time points, 37,185 iterations against 37,127, and took 146.4 against 150.2 CPU seconds for the two decisions. Solving took a third less and factoring 6% less, but these are a sixth of the time, and the difference is inside the load's spread, as in the earlier trials.

## Result

Nothing in the run is left that the row does not read. The ceiling over the product's integration sets 79% of the points, the phase sources' corners 20%, which A-B needs, and device evaluation three quarters of the time. The bench was not changed, so the figures above stand before and after, and the 30 samples stay at about 90 CPU minutes.
