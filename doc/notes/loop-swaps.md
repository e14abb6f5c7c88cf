# Closing the loop one block at a time

We closed the loop first on behavioural stand-ins (`benches/behav/loop_blocks.spice`: an XSPICE PFD and divider, current-source pumps, a phase-accumulator oscillator with the measured gains, and a follower with 10 kohm for the bias generator's output), then replaced blocks with their transistor cells in steps. Each step is one run of `benches/loop.py --behav ROLES` at tt_1v80_27c, on the schematic.

| Step | Transistor blocks | Phase error, last 32 cycles | Frequency error |
|---|---|---|---|
| 0 | none | 17.8 ps | 39 ppm |
| 1 | PFD | 20.7 ps | 51 ppm |
| 2 | PFD, filter, preset | 57.2 ps | 133 ppm |
| 3 | PFD, filter, preset, bias, pumps | 4.1 ps | -19 ppm |
| 4 | as 3, with the divider and its dummies | 23.0 ps | -18 ppm |

Steps 3 and 4 ran with the first pump sizes (2 and 3 units), before the damping was set from the oscillator's measured gains. No step lost lock. Step 2 had not yet settled to 100 ppm at the end of its run: the transistor preset held vctrl 6 mV above the stand-in's, which started the stand-in oscillator further from 800 MHz, and the slow pole of a loop damped at 1.2 (about 250 ns) left the tail longer. The stand-in's 25 ps adc_bridge timing accounts for the floor near 20 ps in steps 0, 1 and 4.

The behavioural runs took 10 to 15 minutes each. The stand-in oscillator first started with a phase of -2e19 cycles, because the operating point saw its integrator's leak resistor, not its capacitor; its drift current is now zero until the transient starts.

The XSPICE stand-ins are gone. The settling run now uses one B-source stand-in for the ring, buffers and divider, fitted at the corner in the same run (see the settling run note), and keeps every other block as transistors.
