# Search-step test after the detector's new port

## What we saw

The CI run after the reset-delay bias landed failed in the unit tests: all four search-step tests stopped at setup with "Too few parameters for subcircuit type qsp_pfd", and ngspice exited 1 at once.

## Cause

The reset-delay bias gave `qsp_pfd` a new port, vcp. `qsp_pll` and the benches that place the detector by port name followed, but the search-step test writes its own deck with the detector's ports in order, and nothing ran that test before the merge.

## Fix

The test's detector now takes vcp from the bias generator, as in `qsp_pll`. Its four tests passed (13 passed in 9.6 minutes of wall time with the machine loaded). A leaf whose ports change now gets the unit tests run before it is merged.
