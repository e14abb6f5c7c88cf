# Sense: systematic offset from the up/down generator

## Cause

The first generator showed a chopped offset of 6 to 10 ps at tt_1v80_27c with no mismatch (own deck of the DSC and comparator fed by ideal phases, and the first `sense` bench run). The chopping swap cancels everything that belongs to a pump, but not a difference between the T1 and T2 pulse widths. Three things made those widths unequal:

- The end of the T1 pulse and the start of the T2 pulse happen on the same edge of pb. Every net shared by both pulse paths (the run enable, the select controls, the heavily loaded pulse nets) saw two opposing edges there and a single edge at the other pulse ends, so the two pulses were disturbed differently.
- The dummy gate on pc did not switch on pc's rising edge, while the real gates switch on pa's and pb's. pb's edge was slowed by the Miller charge of gate 2 and pc's was not.
- The generator outputs drove the four select gates directly with 80 to 110 ps edges, which turned small couplings into picoseconds.

## Fix

Each generator gate and each select got its own enable and control drivers, the dummy gate takes pa through two inverters so that it switches on pc's edge, and buffers with sharp edges drive the selects. The pumps were changed to steered current sources at the same time, so the mirror gates no longer see a dump on every pulse. The generator-only deck then gave T1-T2 at the select outputs within 0.1 ps of the input's 5 ps, and the full bench gave an offset of 0.1 ps at tt_1v80_27c without mismatch (step 5 ps).
