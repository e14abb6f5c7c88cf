# Layout: a singular operating point with the drawn comparator

## What we saw

With the drawn comparator's extracted netlist, the `sense` bench at ss_1v71_105c and the `loop` bench's in-lock start run at tt_1v80_27c both stopped on `Warning: singular matrix: check node xcomparator.x29.t1` in their operating point, and the benches treat that warning as a failed run. The schematic comparator never printed it.

## Cause

The layout draws each 20 um preamplifier load as two 10 um xhigh_po segments and the 55 um bias resistor as four, which LVS merges back into the schematic's devices. The kit's resistor model has inner nodes and a voltage-dependent body, and the operating point's first Newton step found no path to set the inner node between two segments.

## Fix

A nodeset on the preamplifier outputs, pre_p and pre_n, at vdd - 0.4 V (their level with 10 uA through 40 kOhm) in every deck that holds the comparator (`benches/sense.py`, `benches/inlock.py`, `benches/dsc_drawn.py`). The operating point then converges without the warning, and the schematic's figures did not move, since the nodeset only guides the first step. The error rule is unchanged.
