# Spacing bench: the code runs' starting state

## What we saw

The spacing bench measures each buffer's delay at every trim code from the first ring crossing of a 2.4 ns run, so every code run starts from its own operating point. Each of these operating points took about 550 Newton iterations of dynamic gmin stepping, a third of the run's iterations (ngspice's `rusage` on the ring session of sample 1 at tt_1v80_27c, schematic, commit df43713).

We ran codes 8, 0 and 15 twice on that sample, once from the usual operating point and once with every node's level from the code 8 operating point as a `.nodeset`. The second way needed 32 iterations for the operating point and took 26 s for the three runs against 41 s. It also moved the first delays of buffers 3, 4 and 5 by 2.9 to 4.2 ps, by nearly the same amount at all three codes (their tables from code 8 moved by 0.1 ps at most), while the other buffers moved by under 0.12 ps.

An 11 ns long run started both ways gave positions within 0.2 ps of each other (phase 7) and frequencies within 0.004%.

## Cause

Some nodes have no defined DC level: the dynamic nodes of the TSPC stages that load each phase, which the ring's initial condition leaves held by off devices, and the floating nodes of the switched-off band segments in the bias generator. gmin stepping leaves them at levels that depend on its path, near mid-supply for some TSPC nodes. A buffer's first edge sees its TSPC load in that state, so the first delay depends on which way the operating point was found. The long run forgets the start within its first 7 ns.

Before this change the code 8 delays came from the long run's first cycles and the other codes from their own runs, each with its own gmin stepping. Where one operating point falls on other levels than the next, the table would get a step of a few picoseconds at that code. Both ways of finding the operating point agreed on the tables within 0.1 ps, so the step only comes from mixing them.

## Fix

The code runs now start from one state. The long run writes every node's level at its first point, and every code run, the reset code's included, takes those levels as nodesets. The codes' operating points then need no gmin stepping, and a code run costs about 7 s instead of 12 s on that machine. The long run keeps its own operating point, so the positions are found as before. Each search run starts from the previous run's levels in its band, which moved its predicted frequency by 0.03 MHz at most.
