# Comparator latched before the retimed integration ended

## What we saw

The calibration sequencer raised `cmp_clk` and dropped `sel` at e3, the edge on which `dsc_run` falls. Once the DSC took `dsc_run` and `dsc_swap` on its own pc edge (see the note on the DSC's control edges), its integration could end up to one output period after e3. The latch then came before the last pulse pair had been integrated, and with `sel` already low that pair lost pa, pb and pc. The comparator's preamplifier also needs 3 ns on the last pulse pair, which a latch at e3 never gives.

## Cause

The sequence was written for a DSC that stopped integrating on `dsc_run` itself. Retiming in the DSC moved the end of the integration, but not the latch.

## Fix

`qsp_cal` raises `cmp_clk` and drops `sel` on the falling edge of cal_clk after e3, from flops on that edge, and takes `cmp` at e4 as before. This leaves 10 ns at 800 MHz for the last output period and the preamplifier. `cmp_clk` and each bit of `sel` are built from one rising-edge and one falling-edge flop, of which only one changes on any edge, so `sel` can select the same triple again at e4 without a glitch.

The cocotb bench now samples both edges of cal_clk. It checks the order e0, e1, e2, e3 and the latch on the falling edge after e3, `sel` one-hot on the triple from e0 to e3 and low from the latch, and that no other falling edge moves a control. Its comparator answers only after `cmp_clk` rises, so a sequencer that took `cmp` any earlier than e4 would read 0 and leave the model.
