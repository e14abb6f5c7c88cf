# In-lock run at ff_1v89_m40c

## What we saw

- The in-lock run at ff_1v89_m40c gave `correction_right` = 0. The ring ran at 801.0 to 801.4 MHz from the loop fit's lock point, although vbn sat within 0.1 mV of the fit's value, so the phase error drifted by about 15 ps a cycle before any step. After the late reference step the error went from -242 to -310 ps in five cycles. vctrl and vbp did move the right way, by +0.25 and +19.8 mV.
- The run took 34.9 CPU minutes, against 9.8 at tt_1v80_27c and ss_1v71_105c. Over its first 80 ns ngspice needed 12 Newton iterations a time point and rejected 303 points, against 5.2 and 5 at tt. The same 80 ns with the sensing controls held idle took 6.3 iterations a point and half the time, so most of the cost comes once the multiplexer selects and the DSC runs.

## Cause

The fit at ff gives -38 MHz/V on vbp with vbn held, against -471 MHz/V at tt. The proportional path then barely moves the ring, and the integral path alone needs many cycles to remove a 0.15% frequency error and a 150 ps step. The start point is 0.15% off because the fit's ring deck loads each phase with a lumped 60 fF, where the whole deck has the multiplexer's taps and the dividers.

The Newton trouble during sensing is not explained yet.

## Fix

None yet. The row stays unmet at ff until the ring's gain on vbp is usable there, which belongs to the ring and the bias generator. The run time at ff is to be measured again with the new multiplexer and DSC.
