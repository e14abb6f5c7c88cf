# Layout: the drawn comparator's decision time in the sensing benches

## What we saw

With the drawn comparator's extracted netlist listed in `signoff/quasp.toml`, the CI run of commit 71589c0 failed two rows that the schematic holds. In the `sense` bench at ss_1v71_105c, sample 6 read A-B of +49.1 mV and -24.4 mV, both of the right sign, but `cmp` was still 1 at the read after the negative decision and fell to 0 only about 1.9 ns after the latch clock. The `dsc` bench at ff_1v89_m40c found `cmp` at 0.747 V at its read. The `loop` bench with the same netlist held every row at tt_1v80_27c and ff_1v89_m40c (loop_sense decided -16.5 and +20.9 ps at tt, -13.0 and +11.3 ps at ff).

## Cause

The benches take `cmp` one ring period (1.25 ns) after the latch clock, since they cut the latch wait to a few cycles to save time. The drawn comparator's hold latch and output inverter drive their drawn wire, so a change of state at ss_1v71_105c takes longer than that. The product takes `cmp` at the next cal_clk edge, 20 ns after the latch clock.

## Fix

Not made yet. The loop benches keep the comparator's schematic until the `sense` and `dsc` benches read `cmp` a few nanoseconds after the latch clock, as the product allows, and have been rerun at every corner.
