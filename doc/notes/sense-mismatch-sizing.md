# Sense: mismatch of narrow devices

## Cause

The first mux and generator used 2 to 4 um devices. The kit's mismatch model spreads the current of a short device roughly as 1/W: 30 instances at tt_1v80_27c with 0.9 V on the gate gave 8.8% for an nfet_01v8 of 2 by 0.15 um and 2.3% at 8 by 0.15 um. Two mismatch samples of the first full `sense` bench gave chopped offsets of 4.7 and 8.0 ps against a nominal -0.8 ps. The mux alone (tristate taps onto an eight-tap bus, 200 ps from phase to output) spread 2d(pb)-d(pa)-d(pc) by about 5 ps over six samples.

## Fix

The mux was rebuilt from NAND taps, NAND4 group combiners, a NOR join and an output inverter. Only rising phase edges set the pulse widths, so the devices that carry a rising edge are the widest, 12 to 32 um. With the falling path kept at half that width, the path took 105 ps at tt_1v80_27c, and six samples of the mux gave a spread of about 0.5 ps (sigma) on 2d(pb)-d(pa)-d(pc), with 0.2 ps at nominal. The falling path was widened afterwards for the slow corner (see the note on runt pulses). The generator's input inverters, gates and pulse buffers were widened the same way (12 to 32 um on the edges that count), and six samples gave about 0.45 ps (sigma) on the difference of the two pulse widths.

We note that the mismatch samples shift that difference by about -0.4 ps on average from the nominal value in the generator deck. We have not found the cause.
