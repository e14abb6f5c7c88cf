# In-lock run at ff_1v89_m40c

## What we saw

- The in-lock run at ff_1v89_m40c gave `correction_right` = 0. The ring ran at 801.0 to 801.4 MHz from the loop fit's lock point, although vbn sat within 0.1 mV of the fit's value, so the phase error drifted by about 15 ps a cycle before any step. After the late reference step the error went from -242 to -310 ps in five cycles. vctrl and vbp did move the right way, by +0.25 and +19.8 mV.
- The run took 34.9 CPU minutes, against 9.8 at tt_1v80_27c and ss_1v71_105c. Over its first 80 ns ngspice needed 12 Newton iterations a time point and rejected 303 points, against 5.2 and 5 at tt. The same 80 ns with the sensing controls held idle took 6.3 iterations a point and half the time, so most of the cost comes once the multiplexer selects and the DSC runs.

## Cause

The fit at ff gives -38 MHz/V on vbp with vbn held, against -471 MHz/V at tt. The proportional path then barely moves the ring, and the integral path alone needs many cycles to remove a 0.15% frequency error and a 150 ps step. The start point is 0.15% off because the fit's ring deck loads each phase with a lumped 60 fF, where the whole deck has the multiplexer's taps and the dividers.

The Newton trouble during sensing is not explained yet.

## Fix

None yet. The row stays unmet at ff until the ring's gain on vbp is usable there, which belongs to the ring and the bias generator. The run time at ff is to be measured again with the new multiplexer and DSC.

## With the gate-switched ring

The ring's gain on vbp is now -817 MHz/V at the ff lock point (see the note on the segment gates), and the in-lock run starts from biases corrected by a first start run (see the note on starting the loop in lock). In the CI run of commit 3f65b34 both corrections at ff_1v89_m40c came out right.

The run then met a new limit. The `loop` bench at ff took longer than its 40-minute time-out in the first CI run with the two start runs, so the ff rows gave no figure. The whole-loop deck had run with a trtol of 25, which lets trap take long steps that are then cut back. The first 90 ns of the ff deck took 1,066 s of CPU with 25 and 719 s with the default of 7, on a loaded machine (gear at trtol 25 took 927 s, and holding the sensing controls idle 923 s). The decks now use the default, and the bench has 60 minutes a run. The loop at ff then took 44 minutes, 31 of them in the in-lock run. At tt_1v80_27c the default made the in-lock run slower, 16.4 CPU minutes against 12.3.
