# Taps bench: KLU and the first operating point

## What we saw

To bring the `taps` bench under about 2 CPU minutes a corner, we tried the KLU solver, which took the typical run from about 150 to 100 CPU seconds. At ss_1v71_105c the first Newton attempt of the operating point then reported a singular matrix at va, the generator cap that sits behind off switches until the reset level arrives. With a nodeset on va and vb at the reset level, the first attempt instead overflowed in the body of the buffer's xhigh_po resistor. Both times ngspice went on to gmin stepping and finished, but the error lines fail the run, as they must.

## Fix

The bench keeps the default solver and no nodesets. Its operating point also goes to gmin stepping at every corner, but with no error line. The time was cut instead by measuring one cycle of each segment after one settling cycle, which moved no result by more than 0.01 ps against three-cycle segments at tt_1v80_27c. A run takes 130 to 142 CPU seconds a corner on a fully loaded machine.
