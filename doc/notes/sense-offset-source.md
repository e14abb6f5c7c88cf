# Sense: where the sensing offset comes from

## What we saw

With the mux and DSC of this revision, `signoff sim` of the `sense` bench at ss_1v71_105c (10 mismatch samples, schematic) decided every sample right, with offsets from -3.9 to +3.6 ps: mean +0.07 ps, sigma 2.6 ps. The `dsc` bench at the same corner without mismatch gave -0.46 ps. Mean plus three sigma is near 8 ps, against the 2.5 ps we aim for. The same runs gave sigma 2.0 ps (mean -0.62 ps) at tt_1v80_27c and 1.4 ps (mean -0.76 ps) at ff_1v89_m40c, with every decision right at both.

## Cause

We repeated single decisions at zero skew with the kit's `mult` raised on every device outside one block, so that only that block kept its mismatch, and referred A-B to T1-T2 with the nominal gain at ss_1v71_105c. The parts add up to the whole within 0.4 mV.

| Sample | Whole path | Mux alone | DSC alone | Nominal |
|---|---|---|---|---|
| 2 | -3.94 ps | -2.92 ps | -0.52 ps | -0.44 ps |
| 10 | +3.62 ps | +3.55 ps | +0.52 ps | -0.44 ps |

With the first cut of the new mux, four more samples gave the DSC alone +0.29, -0.51, +0.60 and +0.66 ps. The DSC's own share is therefore about 0.5 ps (one sigma), and the offset at the slow corner is the mux's. The comparator's offset does not show in A-B; it adds to the decision only, and is measured on its own.

## Fix

None in the DSC: its share already fits the budget. The mux's selected paths must match to about 0.5 ps in 2d(pb)-d(pa)-d(pc) at ss_1v71_105c before `sense_sign` gains the margin we want. The closure triple nulls the part of the mux's offset that every triple shares, but not the tap-to-tap part, so the bench keeps the untrimmed figure.
