# DSC: where the gain went

## What we saw

The first cut gave 3.4 to 3.6 mV/ps in the `sense` bench at tt_1v80_27c against the 6.4 mV/ps that 50 uA pumps and 0.5 pF caps should give. We took the DSC and its comparator out of the bench and drove pa, pb and pc from bench drivers (study deck, schematic, no mismatch, tt_1v80_27c, 5 ps step ceiling) and measured the pieces one at a time.

- Gain against pulse width: 6.95, 3.89 and 3.50 mV/ps with the three phases 80, 156 and 312 ps apart. The 80 ps pulses never reach full swing through the bench drivers, so only the two longer widths say anything about the pumps. The pumps themselves follow the width: with probes in series with the switches, 5 ps of T1 added 0.218 fC to the up charge (45.6 uA) and took 0.255 fC from the down charge (53 uA), which is I times the width change within 5%.
- The caps do not get all of that charge. Injecting a known current into A and B gave 573 fF on each node without the comparator and 677 to 714 fF with it, against 509 fF of MIM. The comparator's pair (20 by 1 um) loaded each cap with 161 to 165 fF in small signal, a quarter of the node, and the switches and pump nodes added another 64 fF. Without the comparator the deck gave 4.75 mV/ps.
- The caps' common level fell from 0.99 to 0.83 V over the 32 cycles at 156 ps and to 0.78 V at 312 ps. The down pulses carried 10.7 fC a cycle against 6.8 to 7.8 fC up. The sink mirror gave 53 uA and the source 46 uA, and each down pulse started with a gap in which the dump had let go before the switch closed, so the sink node fell to 0.45 V and was refilled from the cap.
- With the pumps balanced (160 uA each, 0.85 pF, no droop) the charge difference between the +5 and -5 ps runs still fell from 1.29 fC in the first cycle to 0.82 fC in the last. The generator's pulse widths stayed 5.46 ps apart and the bias nodes did not move, but the up charge of a pulse moved with its cap's voltage by 11.8 fC/V and the down charge by 4.4 fC/V.

## Cause

Three losses account for the missing gain, in this order:

- Every steered source node is recharged between its dump level and its cap's level on every pulse. That charge depends on the cap voltage, so the pumps act as a switched-capacitor leak of about 13 uS on each cap. With 1 pF on the node this is a time constant near 75 ns against 40 ns of integration, which costs about a quarter of the gain and grows with the DAC's swing.
- The comparator's input capacitance and the switches' junctions divide the charge, about a quarter in the first cut.
- Unequal up and down charge adds no gain error by itself, but the common level it drags down takes the down pumps' compliance with it.

## Fix

- The comparator pair is now 6 by 1 um, near weak inversion and under cascodes, so its load is 33 fF at typical and 36 fF at ff_1v89_m40c, under 5% of a cap at every corner.
- The caps are 0.85 pF and the pumps about 190 uA up and 160 uA down (operating points at 1 V on the pump node, tt_1v80_27c), which buys back the leak without a new pump topology. The source mirror is 6 times its diode, with L of 0.5 um, to balance the per-pulse charge against the sink, whose down pulses start with a short gap. The caps' common level then moves by -5 mV over a decision at tt_1v80_27c, -32 mV at ss_1v71_105c and +61 mV at ff_1v89_m40c.
- The leak remains. A dump that follows its own cap would remove it, but it needs a buffer for each pump that can take the whole pump current, and we left it for the drawn version.

The `dsc` bench (mux, DSC and comparator, schematic, no mismatch, 5 ps step ceiling, run with `signoff sim`) then gave 9.42 mV/ps at tt_1v80_27c, 7.15 mV/ps at ss_1v71_105c and 12.46 mV/ps at ff_1v89_m40c.
