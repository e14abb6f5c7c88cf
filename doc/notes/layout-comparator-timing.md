# Layout: the drawn comparator's decision time in the sensing benches

## What we saw

With the drawn comparator's extracted netlist listed in `signoff/quasp.toml`, the CI run of commit 71589c0 failed two rows that the schematic holds. In the `sense` bench at ss_1v71_105c, sample 6 read A-B of +49.1 mV and -24.4 mV, both of the right sign, but `cmp` was still 1 at the read after the negative decision and fell to 0 only about 1.9 ns after the latch clock. The `dsc` bench at ff_1v89_m40c found `cmp` at 0.747 V at its read. The `loop` bench with the same netlist held every row at tt_1v80_27c and ff_1v89_m40c (loop_sense decided -16.5 and +20.9 ps at tt, -13.0 and +11.3 ps at ff).

## Cause

The benches take `cmp` one ring period (1.25 ns) after the latch clock, since they cut the latch wait to a few cycles to save time. The drawn comparator's hold latch and output inverter drive their drawn wire, so a change of state at ss_1v71_105c takes longer than that. The product takes `cmp` at the next cal_clk edge, 20 ns after the latch clock.

## Fix

The `sense` and `dsc` benches now read `cmp` 4 ns after the latch clock. The sequencer takes it at the next cal_clk edge, 20 ns after, so any read in between is one that the product allows, and 4 ns is more than twice the slowest change of state that we saw. The run stops 0.2 ns after the read.

The halfway level at ff_1v89_m40c came from the `dsc` bench's offset DAC runs, not from its decisions. The old DAC runs at 800 MHz, rerun on the extracted netlist at that corner, put A-B at -0.07 uV at code 0x00, since the generator is held off, and the latch was still at 0.747 V at the read. These runs no longer read `cmp` at all and end at the latch clock, as no figure uses their decisions.

With the extracted netlist, sample 6 at ss_1v71_105c again starts with `cmp` at 1 and reads A-B of +49.13 and -24.42 mV. `cmp` now passes 20% of vdd 1.62 ns after the latch clock, well before the read, and the sample decides both signs right. All thirty samples over the three corners decide both signs right, and the `dsc` bench holds every row at every corner. The figures of every run are in `doc/notes/drawn-vs-schematic.md`.

The in-lock run of the `loop` bench already reads `cmp` as the product does, at the cal_clk edge after the one that raised `cmp_clk`, so it has a whole cal_clk period (20 ns, less the sequencer's 150 ps clock-to-output) and was not changed.
