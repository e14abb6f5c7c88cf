# Tap bench run time

The `taps` bench took 7.1 CPU minutes over three corners when pulse sources drove the buffers, and 18.8 once the ring drove them at each corner's lock point (`doc/notes/ring-driven-buffer-benches.md`). We looked at where a run's time goes and took out the part of the deck that the `tap_move` row does not need.

Every run below is a schematic run with the drawn comparator's extracted netlist. The benches ran through `signoff sim signoff/quasp.toml taps --corner CORNER`, before on commit fb54657 and after on commit c1e0d1c. The bench prints the CPU minutes of its lock search and of its deck apart. Other work kept the load average between 4 and 7 on the 8 cores, so time points and Newton iterations are given too.

## Where the time goes

A run is the loop fit's lock search and then one deck at the lock point.

- **Lock search.** 1.15 to 1.32 CPU minutes a corner, about a quarter of a run: the preset and filter deck, three band points and two lock points of the tracking oscillator, and the bias deck. It is the fit's own search, which the trim bench shares, and we left it alone.
- **Time points.** The deck of commit fb54657 at tt_1v80_27c, run by hand with ngspice's `rusage`, had 7,169 accepted time points over 35.6 ns, none rejected, and 69 steps shorter than the 5 ps ceiling. The ceiling sets every step, so the run's time follows its length.
- **Iterations.** 25,357 Newton iterations, 3.5 a time point. Evaluating the devices took 73% of the 240 s (factoring 8%, solving 3%).
- **The DSC.** Held in reset, the DSC loads pa, pb and pc as in the product. The same deck without it had the same time points and iterations and took 180 s in place of 240 s, so it is a quarter of the deck. Its absence moved the figure by 0.0004 ps, but the mux would then run without its load, so the DSC stays.
- **Length.** The seven segments of three periods (idle, line 3, idle, line 2, idle, line 1, idle) are 26.25 ns of the 35.6 ns, the start before the first segment 7.5 ns, and the tail 1.9 ns. Each segment needs 1 ns for the pass gates and two edges of each kind after that, and each selection needs an idle segment on either side, so the segments are as short and as few as the row allows. The tail holds the edges of the unselected phases that follow the last segment's edges.

## What was cut

The first segment starts three periods in (3.75 ns) in place of six. The ring's start-up drift is common to the phases, and each segment's delay is taken against the mean of the three phases that no line selects, so the segments need not wait for the drift to end. A run is 31.9 ns, 6,419 time points.

## What moved

| Corner | move_ps before | after | Single moves, largest change |
|---|---|---|---|
| tt_1v80_27c | 0.0586 | 0.0652 | 0.0098 ps (fall on pa) |
| ss_1v71_105c | 0.0688 | 0.0735 | 0.0269 ps (fall on pa) |
| ff_1v89_m40c | 0.0561 | 0.0564 | 0.0299 ps (rise on pc) |

The figure is read to about 0.01 ps. At tt_1v80_27c the same deck with its segments starting 2.5, 3.75, 5 and 7.5 ns in gave 0.0560, 0.0652, 0.0613 and 0.0586 ps, since each start puts the edges at other points of the step grid and the TSPC cycles. A single move of one edge on one output is read to about 0.03 ps, as the changes in the table show. The row's limit is 0.3 ps.

## Time

| Corner | Lock search, before | after | Deck, before | after | Time points, before | after |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 1.26 | 1.32 | 4.16 | 4.10 | 7,169 | 6,419 |
| ss_1v71_105c | 1.15 | 1.18 | 3.94 | 3.71 | 7,169 | 6,419 |
| ff_1v89_m40c | 1.22 | 1.24 | 4.56 | 4.07 | 7,169 | 6,419 |

The lock point was the same before and after at each corner. The tt_1v80_27c run after the cut ran at a load average of about 7 against about 4 before, which hides the cut there. The deck of commit c1e0d1c at the tt_1v80_27c lock point, run by hand twice side by side (`ngspice -b`, `rusage`), took 22,699 Newton iterations and 3.83 CPU minutes with first=3.75n, against 25,357 and 4.01 with first=7.5n. The deck has 10.5% fewer time points and iterations, and the three corners took 15.6 CPU minutes in place of 16.3 in these runs.
