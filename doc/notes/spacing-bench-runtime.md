# Spacing bench run time

## Bench

The `spacing` bench runs once for each mismatch sample at typical. One script holds three parts:

| Part | Deck | What it gives |
|---|---|---|
| Lock point | ring, bias, eight buffers at code 8, each with 50 fF, its route, a TSPC input and the mux's tap inverter, 11 ns from an initial condition | vctrl for 800 MHz in band 4, by the fitted slope and then by secant, and every phase's position against buffer 0 |
| Trim tables | the same deck, one 2.4 ns transient a code in one ngspice session | each buffer's delay from its own ring crossing at codes 0 to 15 |
| Sensing path | mux, DSC and comparator fed by eight ideal phases, one session | each select line's path error, two decisions at ±5 ps for the gain and offset, three DAC runs for the step |

The lock-point runs and the code runs are separate ngspice processes on one netlist, and they draw the same mismatch: on sample 5 the first edges of code 8 in both agreed to 1 fs. The phase map and the per-triple offsets then go through the model's calibration rounds, the case with ±3 ps of shared offset and the self-test.

## What we saw

The first sample took 912 s of ngspice CPU at tt_1v80_27c, against 4 minutes a sample in the plan. The ring deck holds about 1,000 transistors and needs a new operating point for every code, at about 4.5 s of CPU per ns with a 10 ps step ceiling. A 5 ps ceiling cost 6.3 s/ns against 3.7 s/ns at 10 ps on an idle core and moved the positions by up to 0.3 ps, so the ring runs keep 10 ps.

The first ring decks started from one unbalanced stage, as the `vco` bench does. With the mux in the deck the operating point printed a singular-matrix warning at the tap of ph4 before gmin stepping, and the run failed. The ring now starts mid-cycle with every stage set and the TSPC stages from one state, with `gshunt=1e-12` as in the in-lock deck. Samples 3 and 4 still printed the warning in the operating point of code 0, the first run of their session, and failed. Code 8 now runs first, as in the lock-point runs, which never printed it, and each later operating point starts from the one before. The error rule is unchanged.

## Cuts

- The trim tables take each buffer's first ring crossing after 0.3 ns, so a code run stops at 2.4 ns. On the first sample the table moved by at most 0.3 ps against one taken a cycle later.
- The path runs measure one cycle, the third, where the path error already agreed with the fourth within 0.02 ps.
- The decisions hold ph3 to ph7 low, and the DAC runs hold every phase but ph2, which clocks the DSC's retiming.

With these cuts a sample took 738 to 833 s, about 130 CPU minutes for the ten against the plan's 40. On sample 10 the parts took 99 s for the two lock-point runs, 213 s for the 16 code runs, 105 s for the eight path runs, 264 s for the two decisions and 130 s for the three DAC runs. Holding phases saved little in the decisions and DAC runs, whose 51 ns at the decision's schedule dominate.

## Open

- A sample still takes about three times its budget. The largest shares left are the two decisions at the 5 ps ceiling and the DAC runs, which integrate for a whole decision each.
- The positions drift by up to 0.5 ps a cycle at the end of the 11 ns run, as the buffers' code filters settle on their own kickback, so sub-picosecond positions would need a longer run.
