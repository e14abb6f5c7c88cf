# Fit run time

## What we saw

- The first pump deck at tt_1v80_27c, a DC sweep of the pump outputs for the control window, took 7.6 CPU minutes. Every one of its 350 points needed gmin stepping.
- The gain runs, with vbn or vbp held 25 mV off the lock point, were all guessed at the target frequency. A vbn step moves the ring by 12 to 14%, outside the run's margin, so those runs were simulated twice.
- At ss_1v71_105c, with the corner's search, the search at -40 C and both temperature ends, the fit took 21 oscillator points and 7.9 CPU minutes against a budget of about 6.

## Fix

- The window comes from two slow ramps of the held pump outputs, from the lock point down and up, in one transient each (6 s for both).
- The vbn runs are guessed from a typical relative gain of 4.8 per volt and get the wider margin.
- Every oscillator run counts four cycles after one, the search margin is 1.3 and a point within 1% of the target ends the secant, since the lock vctrl is interpolated between the two nearest points anyway.
