# Sense: runt pulses at the slow corner

## Cause

To cut the load on the phases, the first fast mux kept the devices that carry a falling phase edge small. At ss_1v71_105c the falling edge then came out of the mux about 400 ps later than the rising one, so pb fell only 55 ps before pa rose. The generator's input inverter had not re-armed gate 1 by then, the T1 and T2 pulses reached only 1.3 V of 1.71 V, and the pumps never switched. The first `sense` run at ss_1v71_105c (mismatch sample 1) gave A-B of 0.2 mV in both orders and decided wrongly.

## Fix

The falling-edge devices of the mux were doubled (tap pfets 8 um, group nfets 12 um, join pfets 24 um, output nfet 16 um) and the generator's input inverter got an 8 um pfet. A mux and DSC deck at ss_1v71_105c without mismatch then showed the falling edge 170 ps behind the rising one, 300 ps of re-arm margin and full-swing pulses.

## At ss, 1.71 V, -40 C

### Cause

At this crossing the outputs were still high for 999 ps of the 1250 ps period. The tap's rising edge came 225 ps after the phase's fall, against 27 ps for the falling edge, and the node behind the pass gates rose in 171 ps against 36 ps, since the nfet pass gate stops short of the rail when cold. pb then fell after pa had risen, and the `dsc_sign` bench of `signoff/quasp.toml` read +84.5 and +46.6 mV for +5 and -5 ps (`signoff sim signoff/quasp.toml sense dsc_sign --corner ss_1v71_105c --at temp=-40 --samples 2` on commit 8bd6662).

### Fix

The tap pfets are 8 um, as wide as the nfets, the restore inverters' nfets 8 um, so that the slow rising node switches them early, and the drive stages' pfets 16 um. The outputs are high for 615 ps at tt_1v80_27c and 692 ps at this crossing (a debug copy of the `dsc` bench's deck of `signoff/quasp_dsc.toml`, drawn DSC of c78a614), and the schematic path reads +43.8 and -33.3 mV there (`signoff sim signoff/quasp_dsc.toml dsc --schematic --corner ss_1v71_105c --at temp=-40 --at vdd=1.71`). Each phase now drives 16 um of tap gate in place of 12 um.
