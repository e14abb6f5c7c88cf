# vco bench over its 20 minutes at ss and -40 C

## What we saw

The `vco` bench runs 40 transients per corner (eight bands at five control voltages), each through the ring, the bias and eight phase buffers. At ss, 1.71 V and -40 C the first version, run by `signoff sim` on a loaded machine, was stopped by signoff after 20 minutes with band 0 still to go. Each step took about 37 ms, each run skipped two cycles and counted five, and the fixed guesses for the first band were up to four times too fast at that corner, so band 3 needed three attempts.

## Fix

Each run now skips one cycle and counts three, at 50 steps a cycle. A coarse pilot of the first band (8 steps a cycle over three times the span) gives its guesses, so the corners need no repeat, and the faster and the slower bands then run as two chains side by side in their own folders. The bench holds two ngspice processes at a time.

The KLU solver was tried for speed and dropped. At ss and 105 C its operating point for a band 7 run reported a singular matrix at a node inside a phase buffer before gmin stepping recovered, and the bench treats that line as a failed run, so the bench keeps the default solver.
