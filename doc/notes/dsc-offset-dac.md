# DSC: offset DAC without a step at zero

## Cause

The first offset trim switched its unit sources into one bus and hung the bus on A for codes with bit 7 low and on B otherwise. The bus and its switches added their capacitance to one cap only, so the caps' common-level droop (0.17 V over a decision) read as a differential step between 0x00 and 0x80, about 1.1 ps by arithmetic. Between decisions the bus floated, and the charge it gathered there reached the cap when the run began.

## Fix

The DAC is now a current gated by the retimed integration window:

- Seven binary groups of one unit source run all the time. Each code bit steers its group either to a sum node or to a dump, so the dump carries the same current at every code and its level does not move with the code.
- The sum joins A for a positive code and B for a negative one, and only while the retimed run is high; outside the window it joins the dump.
- A dummy sum with the same switches joins the other cap for the window. Both caps then carry one sum's switches and junctions at every code, so 0x00 and 0x80 load them alike, and the common level's droop cancels between them.

The sum and the groups it carries swing from the dump's level to the cap's at the start of every window. That charge grows with the number of units on the sum, so it changes the step a little but keeps the DAC linear and monotonic.

The step is set by the unit current against the pump current, 2 x I_unit x T / (4 x I_pump), both copied from the same reference, so it tracks the pumps over process and supply and scales with the output period.

## Measured

The `dsc` bench (`signoff sim`, schematic, no mismatch) gave these figures. The steps come from whole integrations at +127 and -127 with the generator held off, referred to T1-T2 with the bench's own gain.

| Corner | Step at 800 MHz | Range at 800 MHz | Step at 600 MHz | Range at 600 MHz |
|---|---|---|---|---|
| tt_1v80_27c | 0.251 ps | +-31.8 ps | 0.331 ps | +-42.1 ps |
| ss_1v71_105c | 0.235 ps | +-29.9 ps | 0.311 ps | +-39.5 ps |
| ff_1v89_m40c | 0.277 ps | +-35.2 ps | 0.362 ps | +-46.0 ps |

- Codes 0x00 and 0x80 read alike to the fourth decimal of a picosecond at every corner.
- Monotonicity rests on superposition. The bench holds the caps at the reset level and reads the DAC current at each single-bit code, then checks 63, 127, -1, -64 and -127 against the sum of their groups. Those codes missed by at most 0.28 of a step, the levels built from the groups rise at every code, and the worst DNL is 0.16 of a step.
- A code change kicks the shared gate of the unit sources, which recovers slowly at these currents. After a full-scale change the current is within one step in about 20 ns and within 0.2 of a step in about 60 ns, so a new code should be written before the decision's reset.
