# Ring bench start

## What we saw

The first `ring` bench run at ss_1v71_105c stopped in its probe run with "singular matrix: check node xmux.tap3". ngspice then found the operating point by gmin stepping, but the project's runner fails a run on any singular matrix line.

## Cause

The ring starts from `.ic` values with stage 2 switching, as in the trim bench. The phase buffers' outputs and the multiplexer's tap inverters behind them had no starting level, and the first Newton step was singular at a tap.

## Fix

The deck sets nodesets on the eight phases that agree with the ring's start (ph0, ph1, ph6 and ph7 high, the others low). The probe run then reaches its operating point without the singular matrix at every corner the bench has run.
