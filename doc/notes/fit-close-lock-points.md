# Lock points too close for a slope

## What we saw

At tt, 1.89 V with a 75 MHz reference, the model's temperature ramp stopped with "the oscillator frequency fell to zero" (`signoff sim signoff/quasp.toml model --corner tt_1v80_27c --at temp=105 --at vdd=1.89 --at fref_mhz=75`). Right after the lock at -40 C, vctrl ran down from 0.836 V to 0.1 V within 600 cycles.

## Cause

The search at -40 C kept band 1 at 601 MHz at the preset, within the 1% tolerance of the 600 MHz target. The lock search's next point lay 0.7 mV away and counted 602 MHz, since a two-cycle count scatters by about 0.2%. The cold curve's first segment then rose with vctrl, and below it the model extended that slope, so the loop's feedback turned positive.

## Fix

A lock search whose last two points lie within 5 mV takes one more point a gain step (25 mV) up, and points of a curve closer than 5 mV are averaged into one. The search's next step and the lock vctrl it returns come from the averaged points too, since a near-level pair would have put the lock point 14 mV off (a unit test holds this with a pair 0.7 mV apart and 1.05 MHz up). The ramp at that crossing then held with no slip and 703 mV of headroom.
