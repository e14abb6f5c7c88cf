# Phase buffer: DAC switches that did not switch cleanly

## What we saw

We tried three switch arrangements before the current one.

- NMOS switches between the PMOS units and the diode node. The diode node sits near 0.95 V, so the switches had under 0.9 V of gate drive with body effect and passed barely one unit each. Codes 2, 4 and 8 gave the same delay as code 1 in the static code sweep at tt_1v80_27c.
- PMOS switches in the units' sources. A unit switched off kept its source node charged and went on conducting in weak inversion for tens of nanoseconds, so a step from code 8 to 7 settled at the code 8 delay within the run.
- PMOS switches in the units' drains with nothing on the far side. The drain of an idle unit floated up to vdd, and on switch-on it dumped its charge into the diode node. Every code step, in either direction, first pulled the edge about 7 ps early.

Separately, the kit's `mult` parameter scales only the mismatch of a device, not its current, so the binary units first came out equal. Every multiple now carries `m` and `mult` together.

## Fix

Each unit is steered by a pair of PMOS switches, one into the diode node and one into vss. The idle unit keeps running, and its drain stays within about 0.1 V of the diode node, so the hand-over moves little charge. The base current is built of the same units with an always-on switch, so the unit-to-base ratio holds at every corner. The code-step transients at tt_1v80_27c now stay within the old and new positions except for a 1 ps excursion when the lower bits lead by 300 ps.
