# cocotb bench spent its time importing

## What we saw

A single start-up case took 16.4 s of wall time, of which the simulation was 0.23 s.

## Cause

cocotb rewrites the asserts of every module that the simulator's Python imports, by default. The bench imports `quasp.model`, which imports numpy, scipy and control, so about 680 modules were parsed and compiled again on each start.

## Fix

The runner limits the rewriting to the case module (`COCOTB_REWRITE_ASSERTION_FILES`). The whole bench, all eleven cases and the reset test, now takes about 13 s on one core, and the import of scipy and control through the model package still takes about 3 s of it.
