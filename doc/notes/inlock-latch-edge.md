# In-lock run latched at e3

## What we saw

The in-lock run raised `cmp_clk` and dropped `sel` at e3, on the edge where `dsc_run` falls. The calibration sequencer does both on the falling edge of cal_clk after e3, because the DSC takes `dsc_run` on its own pc edge and can integrate for one more output period, and the comparator's preamplifier needs 3 ns on the last pulse pair (see the notes on the DSC's control edges and on the comparator latched before the retimed integration ended). The in-lock decisions were therefore taken before the last pulse pair was integrated, and with that pair's pa, pb and pc already deselected. Both decisions still had the right signs, so `loop_sense` passed on a sequence that the product never runs.

## Cause

The bench kept its own copy of the sequencer's timing, written before the latch moved to the falling edge, and nothing compared the two.

## Fix

The sensing controls of the in-lock run come from one function of the measurement code, `quasp.inlock.sequencer_controls`, which follows `qsp_cal`: `sel` and `dsc_reset` at e0, `dsc_run` from e1 to e3, `dsc_swap` from e2 to e4, and `cmp_clk` from the falling edge after e3 to e4, where `sel` also drops. Its tests check the latch edge. `cmp` is still read at e4, 10 ns after `cmp_clk` rises. The function is the one place to replace when the controls come from the sequencer's RTL.

The figures of the first run with the new latch are in the note on the loop bench's run time, beside those of the run before.
