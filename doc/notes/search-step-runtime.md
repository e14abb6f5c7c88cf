# Transistor search-step test: run time and ring load

## What we saw

The search-step test counts cal_clk over 64 reference cycles in a band below the target and in a band above it, so it must simulate at least 1.3 us of a running ring. The first version ran the loop deck less its sensing path (all eight phase buffers and the seven dummy dividers) for one band. On that deck, 60 ns at the loop's 25 ps step ceiling took 115 s of transient CPU at tt, so two counts would have taken about 45 minutes.

Every phase buffer's output stage switches twice a ring cycle into 60 fF, and each of those edges holds the time step down. With the buffers in place the step stayed near 40 ps even with no step ceiling at all.

## Fix

Only ph0 needs a real buffer, because it drives the divider. Buffers 1 to 7 are replaced by their input stage, the transistors channel-connected to the pair on inp and inn (tail, pair and diode loads), taken from the `qsp_phase_buffer` netlist at run time so that it follows the buffer. Every ring node keeps the load of two buffer inputs. We ran 40 ns decks in band 4 at tt, preset held, with KLU and trtol=25 unless noted; the CPU times were taken on a loaded machine and scatter by about 30%.

| Ring load, step ceiling | ph0 | Transient CPU |
|---|---|---|
| eight buffers, 25 ps | 912.0 MHz | 55 s |
| buffer 0 and seven input stages, 25 ps | 910.2 MHz | 30 s |
| the same, 10 ps and the default trtol | 910.9 MHz | 62 s |
| the same, 50 ps | 908.4 MHz | 17 s |
| the same, 100 ps | 887.5 MHz | 12 s |
| the same, 200 ps | 706 MHz | 11 s |

The ring needs a step ceiling. With the input stages alone to hold the step down, the truncation error control let trap run at about ten steps a cycle and the ring ran 22% slow. Each run of the test now has a ceiling of 13 steps a cycle at its band's frequency, which keeps ph0 within 1.2% of the 10 ps run, and it fails if its measured frequency gives fewer than 12.

The two counts run as two transients so that each gets its own ceiling: the band above (band 4) from the start, and a second run that changes from band 4 to band 1 just after the first reference edge and counts after 8 cycles. The reference is a sine through the bench driver, which gives the same edges without a breakpoint at every corner of a pulse.

Two cuts were tried and dropped. The `bypass` option ran about 20% faster in one comparison but moved ph0 by 0.2% with KLU and by 4.2% with the default solver. A reltol of 2e-3 moved it by 4.3%.

The test still takes more than the 5 CPU minutes it is allowed. On a loaded machine it took 379 s with 16 steps a cycle, 363 s with 13, and 395 s in two runs of its final form. The final form needs about 101,000 Newton iterations (55,000 for band 4 and 43,000 for band 1, at 6 to 7 iterations a time point), and device evaluation takes 80% of the time. The counts set the length: two windows of 64 reference cycles are 1.28 us of a running ring. A trtol of 60 would save another 8% of the iterations.
