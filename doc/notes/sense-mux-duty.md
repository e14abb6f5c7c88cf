# Sense: runt pulses at the slow corner

## Cause

To cut the load on the phases, the first fast mux kept the devices that carry a falling phase edge small. At ss_1v71_105c the falling edge then came out of the mux about 400 ps later than the rising one, so pb fell only 55 ps before pa rose. The generator's input inverter had not re-armed gate 1 by then, the T1 and T2 pulses reached only 1.3 V of 1.71 V, and the pumps never switched. The first `sense` run at ss_1v71_105c (mismatch sample 1) gave A-B of 0.2 mV in both orders and decided wrongly.

## Fix

The falling-edge devices of the mux were doubled (tap pfets 8 um, group nfets 12 um, join pfets 24 um, output nfet 16 um) and the generator's input inverter got an 8 um pfet. A mux and DSC deck at ss_1v71_105c without mismatch then showed the falling edge 170 ps behind the rising one, 300 ps of re-arm margin and full-swing pulses.
