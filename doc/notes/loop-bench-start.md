# Loop bench start and its measurements

## What we saw

- The first transistor run at tt_1v80_27c stopped with "reference edge has no feedback edge within half a period". The start error was taken from phase_errors over every reference edge after release, and the loop slipped cycles on its way in.
- After that was narrowed to the first edge, the next runs stopped with "reference edges has 1 values". phase_errors needs two edges to know the period.
- At ss_1v71_105c the start error came out at 905 ps, under the 1 ns the bench demands. The reference was placed 1.1 ns from the feedback edge of the start run, and the release shifts that edge by about 200 ps.
- At ff_1v89_m40c, with the KLU solver, the operating point of the start run printed "singular matrix" during source stepping before the transient started.

## Fix

- The start error pairs only the first two reference edges after release, and the lock window pairs only its last 32.
- The reference now aims 1.3 ns from the feedback edge.
- A singular matrix still fails the run. The ff corner's loop rows stay in `signoff/pending` until its operating point is found without one, for example from a nodeset on the ring.
