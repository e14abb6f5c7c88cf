# Mux: per-tap mismatch of the first tap-inverter cut

## What we saw

The first cut of the tap-inverter mux used a 1.5/3 um tap inverter on each phase, 1/2 um transmission gates onto each selector's shared node, and minimum-size select line buffers. A sizing deck of the mux alone at tt_1v80_27c (phases from pulse sources through 100 ohm, each output loaded by an inverter of the generator's input size, every line selected in turn) gave a spread of about 2.7 ps (one sigma over the 24 paths) in the rising-edge delay from phase to output, with mismatch seeds 1 and 2 of the kit's models. Fed through the calibration arithmetic (each decision nulls T1-T2, the closure triple nulls the mean), that spread alone left spacing errors of 4.8 and 7.0 ps at the worst spacing, against 2 ps for the taps in the spacing budget.

## Cause

We turned mismatch off group by group by raising the kit's `mult` on the other devices. With the 1/2 um gates the pass nfets gave most of the spread, because each shared node carries the junctions of eight gates and the sensed edge is set by the selected gate's resistance into it. Once the gates were widened, the tap inverter's nfet and pfet, and the select line buffers, came next. The line buffers matter because the pass gates' channel charge kicks the select lines at every tap edge, and a weak buffer lets the line recover at a rate that differs from line to line.

## Fix

- Tap inverter 8/4 um. The rising phase edge leaves it on the nfet, and the pfet was made wide enough that its threshold spread stays small. The phase sees 16.6 fF, the same selected and idle (charge over the swing at tt_1v80_27c, DSC held in reset).
- Pass nfets 6 um, pass pfets 2 um. Only the nfet carries the sensed edge, so the pfet stays small to keep the node light.
- Select line buffers 2/4 um behind a 1/2 um inverter, with 5 fF of wire on each line.
- A 2/4 um restoring inverter on each node, with the keeper fed from it, so the node sees a light load and the shared chain stays fast.

The same sizing deck with seeds 1 to 6 then gave 0.31 to 0.50 ps (one sigma over the 24 paths), and worst spacing errors from the taps of 0.87 to 1.52 ps (mean 1.08 ps). The shared part of the offset, which the closure triple nulls, lay between -1.3 and +2.1 ps over these seeds.

The sizing leaves the falling phase edge on the narrower devices. With the DSC held in reset on pa, pb and pc, the falling output edge trails the rising one by 204 ps at tt_1v80_27c, 275 ps at ss_1v71_105c and 153 ps at ff_1v89_m40c (the rising path is 182, 227 and 134 ps). At ss_1v71_105c pb therefore falls about 194 ps before pa rises, against about 300 ps with the NAND-tap mux (see the note on runt pulses).
