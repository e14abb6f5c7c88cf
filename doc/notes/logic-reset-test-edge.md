# Reset test saw unknown outputs in reset

## What we saw

The first run of the Icarus reset test reported 20 of the 24 outputs of `qsp_ctrl` unknown at 1 ns, with `rst_n` low and no clock running yet.

## Cause

The test bench declared `rst_n` with an initial value of 0. Icarus gives that value before time 0 without an event, so no `negedge rst_n` ever fired and no flop ran its asynchronous reset branch. On silicon the reset is a level, so this was the bench, not the design.

## Fix

`rst_n` now starts unknown and falls at 0.1 ns, as a power-on reset does. Every output is then known at 1 ns without a clock edge, and the test goes on to check every output at each falling edge of both clocks through the search, lock, calibration, a self-test start and a second reset.
