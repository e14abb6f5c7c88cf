# vco bench run time

## What we saw

The first `vco` bench ran 40 transients a run (eight bands at five control voltages), each through the ring, the bias and eight phase buffers. At ss, 1.71 V and -40 C it was stopped by signoff after 20 minutes with band 0 still to go. A later version skipped one cycle and counted three, guessed each band from a coarse pilot, and ran the faster and the slower bands as two chains side by side. It held two ngspice processes on the one core that signoff gives a run, and CI as a whole sat at 7,090 s of its 7,200 s.

A first cut to the two window ends, with one ngspice process at a time and the old pilot, still took 387 s of CPU at tt and -40 C. A breakdown of its decks showed where the time went:

- the pilot alone took 62 s, because it ran 21 ns at both window ends to catch a slow ring, which is about 23 cycles of band 3 at the fast end;
- every process spent about 5 s reading and expanding the netlist, and every transient about 3 s in its operating point, where gmin stepping is always needed;
- the transients ran at about 5 Newton iterations a time point, and about a fifth of the points were rejected at the edges.

## Fix

The bench now measures each band at the two window ends only, so a run holds 16 transients. The gain of each band is taken between the two ends. The bands run one after the other in one chain, out from band 3 both ways, each band in one ngspice process with both ends in it.

- The pilot runs at 10 steps a cycle and stops after the time that 3 edges take at 600 MHz. A window end with fewer edges is run again with the stop time for 200 MHz, then 60 MHz, so only the slow ends pay for a long pilot.
- The transients use KLU and trtol=25, as the loop deck does, with the step ceiling of 50 steps a cycle kept. On band 3 at tt and -40 C this cut the transient iterations of the two ends from 4,708 to 3,762 and the rejected time points from 166 to 53, and moved the two frequencies by 0.04% and 0.13%.
- The stop time allows 0.5 ns for the ring to start and 20% for the guess.

Nodesets on vbn, vbp and vcp were tried to shorten the operating point, and dropped. At tt and -40 C the operating point still needed gmin stepping with every node set from a converged solution.

In one `signoff sim` of the bench, the six runs of the rows took 244 and 193 s of ngspice CPU at tt (-40 and 105 C), 248 and 236 s at ss, and 260 and 187 s at ff, 23 minutes together against the 36 minutes in the plan, on a loaded machine. No band needed a second run. The pilot was repeated once or twice for a slow end, where band 3 ran below 600 MHz. With the current phase buffer, KLU gave no singular-matrix line in any of them. An earlier note found one at ss and 105 C in band 7, with an older buffer, so a singular matrix still fails the run.
