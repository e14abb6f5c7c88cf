# Frontend bench with the bias generator

## What we saw

Once the `frontend` bench ran the bias generator in its decks, so that vcp is the loop's own, its first run at tt_1v80_27c took 9.8 minutes and was stopped in the pump deck.

- The pump deck's DC sweep of the outputs needed gmin stepping at every point, about 3 s each. The sweep alone ran for more than 3.8 minutes, and raising the iteration limit made it slower.
- The PFD deck took 4.2 minutes with four idle ring stages on vbn and vbp, against about 1 minute before.

## Cause

The bias generator's loops (its amplifier, the start-up leg and the pump bias leg on vbp) do not converge from the previous sweep point in one Newton run. The idle ring stages added about 150 transistors to every time step of the PFD's 240 ns run.

## Fix

- The pump outputs are ramped slowly in a transient, at 0.1 V/us with a 5 mV step, as the loop fit also does. The run takes about 10 s. The ramp puts a few nA into the outputs' own capacitance, under 0.1% of the integral pump's current.
- The PFD and preset decks carry the bias generator and the loop filter but no ring stages, because the pulses depend on the bias only through vcp. The pump deck keeps the stages as the bias generator's load.
- The PFD run holds each offset for two reference cycles in place of three, and the divider runs count 32 cycles in place of 48, with 6 fine points.

The bench then took 4.5 to 5.1 minutes a corner in `signoff sim` (user time of the whole command), of which the loop fit's band search and lock point take about 2 minutes.
