# Layout: the drawn comparator's offset from unequal wiring

## What we saw

The first drawn comparator placed the devices in schematic order and gave each net a track in whatever order came to hand, with every join between channels in one group of met3 columns to the right of the block. It passed DRC and LVS. The `comparator` bench on its extracted netlist at tt_1v80_27c put the offset at -12.0 mV without mismatch, where the schematic's was within 0.02 mV of zero, and two mismatch samples gave -12.4 and -14.2 mV.

The extraction showed why. The clk track ran beside the pre_p track for its whole length (3.0 fF, against under 0.2 fF to pre_n), and drain_n coupled 7.7 fF to latch_p but little to latch_n.

## Cause

The preamplifier's outputs are 40 kOhm nodes, and the latch decides within about a nanosecond of the clock edge, before a kick on either output has settled. We measured the sensitivity by adding a capacitor to one node of the extracted netlist (tt_1v80_27c, no mismatch): 3.4 fF on pre_p moved the offset by -3.2 mV, and 1 fF on drain_n by -1.0 mV. About 1 mV for each femtofarad of imbalance on the preamplifier's outputs or the latch's drains, so the routing has to match to a fraction of a femtofarad.

## Fix

- A first step kept each pair's tracks side by side between vss shields and kept clk away from them. The offset without mismatch fell to -1.7 mV, still enough to push one of ten samples at tt_1v80_27c to 5.5 mV. The pair's tracks still ran to columns on one side, so pre_n carried 3.4 fF more than pre_p.
- The block is now drawn mirrored. Every row is symmetric about its centre device, the n side's devices are drawn with source and drain exchanged, a pair's met3 columns stand at mirrored places left and right, the supplies and bias have columns on both sides, and clk rises on the axis. Only devices on static nets (the bias diode, taps) break the mirror.
- The extracted node capacitances then agreed within 0.25 fF on pre_p and pre_n and on drain_p and drain_n, and within 0.02 fF on latch_p and latch_n, and the offset without mismatch was +0.55 mV at tt_1v80_27c. Turning over the order of the latch's pairs from one channel to the next brought it to +0.39 mV.

## Offset with mismatch

Ten samples of the `comparator` bench on the extracted netlist, from `signoff sim signoff/quasp_comparator.toml comparator -j 1 --corner CORNER`:

| Corner | Largest magnitude | Mean | Sigma |
|---|---|---|---|
| tt_1v80_27c | 4.39 mV | -0.06 mV | 2.60 mV |
| ss_1v71_105c | 4.73 mV | -0.04 mV | 2.79 mV |
| ff_1v89_m40c | 4.11 mV | -0.08 mV | 2.45 mV |

The tt_1v80_27c figures are those of `signoff run signoff/quasp_comparator.toml`, which runs the mismatch row at the typical corner only. Ten samples of the schematic at tt_1v80_27c (`--schematic`) reach 4.08 mV. Sample 5 is the largest at every corner, at -4.39, -4.73 and -4.11 mV, so the row holds with 0.27 mV to spare at ss_1v71_105c. A normal spread with sigma 2.8 mV puts about one sample in fourteen over 5 mV, so more samples would likely find one. The layout's own share is now small, and the rest is the pair's mismatch, which only the pair's area can reduce.
