# Sense: the bench's own stimulus moved the result

## What we saw

- With mismatch at ss_1v71_105c the `sense` deck read 21 to 99 mV of A-B at zero skew over four seeds, 3 to 15 ps of offset, and switching the mismatch off in the mux, the DSC and the comparator (the kit's `mult`) hardly changed it. With every cell's mismatch off the same seed still read 82 mV, against 23 mV without mismatch.
- The first DAC runs of the `dsc` bench read exactly 0 mV at every code.

## Cause

- The three phases came through the bench driver, two minimum-length inverters, and the mismatch sample reached those devices too. Their delay spread changed the spacings that the bench sets by several picoseconds, so the bench measured its own drivers.
- The DAC runs set the code with `alter` and then called `reset`, which rereads the deck and drops every `alter`.

## Fix

- The phase drivers are the same devices with `mult` set, which turns off the kit's mismatch and nothing else. The phases' own mismatch belongs to the ring and the buffers, which the spacing bench carries. The control lines keep the bench driver, since the DSC retimes them.
- Codes are deck parameters, changed with `alterparam` before the `reset`.

With both fixes the deck read 22.9 mV at zero skew for seed 1 with every cell's mismatch off, the value without mismatch.
