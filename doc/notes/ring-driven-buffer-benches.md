# Trim and tap benches driven by the ring

## Benches

The `trimstep` and `taps` benches drive the phase buffers from the ring at the corner's lock point, with the ring's bias generator and all eight buffers on their product loads (`benches/trimstep.spice`, `benches/taps.spice`). Each bench first runs the loop fit's band search and lock point, then one deck whose parameters the script sets. A buffer's delay is read from its ring stage's differential crossing to its output's mid-supply crossing.

## What we saw

Edges from the ring carry four things that the pulse sources of the old benches did not.

- **Step ceiling.** The ring's period is not a whole number of time steps, so each edge meets the step grid at another point. Over 8 to 20 ns, with a quadratic drift taken out, the mean of two consecutive delays wandered by up to 0.15 ps (median over the sixteen codes 0.11 ps) at a 10 ps ceiling, and by up to 0.033 ps (median 0.012 ps) at 5 ps. These are the static runs of `benches/trimstep.spice` on commit 0140c7f with ceiling=10p and 5p and static_stop=20n, at tt_1v80_27c, band 4 and vctrl 0.836036 V, with quasp/spice.py's own header.
- **Alternation.** Each buffer's delay changes by 0.16 to 0.21 ps on average from one cycle to the next in the 5 ps runs, with the state of the TSPC stage that its phase drives. The product has the same stage on every phase.
- **Start-up drift.** From the ring's initial condition the delays drift by about 0.6 ps at tt_1v80_27c and 0.45 ps at ss_1v71_105c over the first 14 ns, alike at every code, and by under 0.1 ps after 12 ns (buffers 5 and 7 before their steps in the `trimstep` runs on commit eb26206). In the `taps` run at tt_1v80_27c on the same commit, the phases that no line selects moved by up to 0.06 ps against their idle neighbours at the first selection.
- **Select timing.** With phases from the ring, a mux output first crossed mid-supply 0.52 ns after its select line's source edge at tt_1v80_27c and 0.67 ns at ss_1v71_105c (`taps` on commit eb26206). The first tap runs read ph2 from 0.4 ns on, so one edge of a selected segment could come before the pass gates had taken over. At ss_1v71_105c, the output already held the level that the phase's next edge would give it, so the mux path check found no output edge for that phase edge and the run failed.

In the code steps, reading each edge against the mean of the buffer's two cycles put the alternation into the figure. At tt_1v80_27c buffer 3's step from 7 to 8 with the falling bits first, at the same time in both runs, read 1.374 ps on commit e7fcc97 and 1.270 ps held against its own cycle on commit cf83583.

## Fix

- Both benches run at a 5 ps ceiling.
- `trimstep` takes each code's delay as the mean of four edges after 4 ns. The eight buffers are alike, so two runs hold the sixteen codes, and each buffer's delay before its step must agree with the table's at its code within 0.1 lsb. The code steps start at 12.5 ns, each edge after a step is held against the buffer's own edge two cycles before the step, and each step runs once in each TSPC cycle.
- `taps` reads the first two edges of each kind in a segment, one in each TSPC cycle, from 1 ns after the select edge, in segments of three periods from 7.5 ns on, now from 3.75 ns on (`doc/notes/bench-time-taps.md`). Each segment's delay is taken against the mean of the three phases that no line selects, sampled at the same offsets in every segment, and each mux path is timed from the first phase edge after its output has followed one.

## Run time

`signoff sim` of each bench at each corner, counted by the bench from `resource`, on a machine that carried four to six other simulators. `trimstep` ran on commit eb26206 and `taps` on commit 0140c7f.

| Bench | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c | Three corners |
|---|---|---|---|---|
| `trimstep`, lock search and deck | 1.65 + 5.29 | 1.44 + 4.72 | 1.47 + 5.98 | 20.6 |
| `taps`, lock search and deck | 1.64 + 4.84 | 1.45 + 3.98 | 1.59 + 5.25 | 18.8 |

The CI run of 2ec440c took 19.5 minutes for the old `trimstep` and 7.1 for the old `taps`. The tap deck costs more than the trim deck for each nanosecond, since it carries the DSC, and each of its seven segments must hold two edges of each kind after the pass gates have settled.
