# Sense: DSC gain below the plan

## Cause

The plan's gain of 6.4 mV/ps assumes that every pump pulse delivers its full current for the whole pulse. The steered pumps run at about 50 uA each into 0.5 pF caps, and the full `sense` bench at tt_1v80_27c without mismatch (step 5 ps) measured A-B of +14.2 mV and -20.2 mV at +5 and -5 ps, a gain of 3.4 mV/ps. We have not traced where the rest of the charge goes; the steering edges and the cap-swap gates on each 200 ps pulse are the likely places. The first steered version dumped the idle up current to vss, so the idle sources sat near 0.8 V and spent part of every pulse charging their own drain. The caps' common level then fell by 0.25 V over the 32 cycles at tt_1v80_27c.

## Fix

Each idle up source now dumps into its own diode-connected nfet, which holds it closer to the level of the caps. The common level still falls by 0.17 V over the 32 cycles at tt_1v80_27c, from 1.0 V to 0.83 V, which the pumps and the comparator tolerate. The trim unit current was sized against the measured gain rather than the planned one. In a DSC deck at tt_1v80_27c without the mux and comparator, code 1 moved A-B by 1.24 mV against a gain of 4.4 mV/ps there, 0.28 ps a step, or 0.36 ps at the full bench's 3.4 mV/ps. The other codes have not been measured yet. The lower gain leaves the comparator, whose input offset is 1 to 2 mV, well inside the 17 mV that 5 ps gives.
