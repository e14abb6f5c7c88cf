# Sense: a second operating point of the common-level divider

## What we saw

In the CI run of c78a614, spacing sample 6 stopped with "A-B still moved by 0.083 mV over the 0.62 ns before the sample": its offset DAC run at +127 steps read +0.16 mV, where the run at -127 steps read -278.7 mV. A copy of that sample's deck showed vcm at 20.4 V and va and vb at 2.8 V from the operating point on, with the reset switches on.

## Cause

The DSC's common level comes from two xhigh_po resistors. The kit's voltage fit of the resistor body, 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 = -0.1228, turns negative far above the supply, so the divider has a second, unphysical solution. ngspice found it for one mismatch draw after devices were added to the DSC, which moved the draws.

## Fix

The `sense` and `spacing` benches and the `loop` bench's whole-PLL decks set a nodeset on vcm at its 0.55 vdd. The same deck then reads +279.2 mV at +127 steps.
