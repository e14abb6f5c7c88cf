# Singular matrix at a tracking point

## What we saw

After the change to the ring's diode segments, one tracking point of the fit at ss_1v71_105c (band 7, 105 C, vctrl 0.8135 V) printed "singular matrix" on its operating point, and the bench's error rule failed the `model` run. Points a few mV either side did not.

## Cause

The ring's operating point needs gmin stepping at every point, because the initial condition on one stage leaves the rest of the ring far from a solution. ngspice tries a plain Newton start first, and at that vctrl its first matrix was singular at a node of a phase buffer. Gmin stepping then converged as usual.

## Fix

The fit's oscillator decks set `noopiter`, so the operating point goes to gmin stepping at once. The same point, and the rest of that session replayed, then ran without the warning. The error rule stays as it is.
