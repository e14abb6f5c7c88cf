# Loop fit: short oscillator runs and the lock-point search

## What we saw

- The `frontend` bench at ss_1v71_105c and -40 C stopped with "edges has 2 values, needs at least 3". The band search's first run in band 3 is sized for 800 MHz, but the ring ran near 300 MHz there, so the run held only three ph0 edges.
- The `model` bench at ss_1v71_105c with 100 MHz stopped with "band 7 at -40 C: no lock point within 3 steps". From 429 MHz at the preset vctrl the first step, sized by the typical relative gain, overshot to 1595 MHz, and the secant steps then reached 740 and 811 MHz, 1.4% from the target against a 1% tolerance.

## Cause

- A run with three edges took the retry path, which averaged the edges after the first. Two edges give one interval, and the mean-frequency measurement rightly asks for three edges.
- The ring's relative gain at 430 MHz is far larger than the typical one that sizes the first step, and three steps left no room for the secant to finish.

## Fix

- The retry takes the mean over the edges after the first where three or more are left, and the one interval otherwise. The guess only sizes the next run, which is measured in full.
- The search allows five steps. At ss_1v71_105c with 100 MHz it needed four. The frontend bench at ss and -40 C then gave a reset pulse of 219 ps, and every model row was met at the three corners and both references.
