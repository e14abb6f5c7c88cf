# Sense: mux delay set by the tap's stack position

## Cause

The fast mux combines four NAND taps in a NAND4 per group. With the taps wired in phase order, the three taps that one select value picks (phases k-1, k and k+1) sat at different positions in the NAND4 stacks. A tap low in the stack must also charge the stack nodes above it, so the three paths differed by about 15 ps each (163, 164 and 177 ps at tt_1v80_27c) and T1-T2 picked up 2.6 ps.

## Fix

The taps of every selector are ordered by decoder line, not by phase, so the three selected taps always sit in the same position of identical combiners. The three path delays then agree within 1 ps without mismatch, and the remaining difference comes from neighbouring phases coupling through idle taps.
