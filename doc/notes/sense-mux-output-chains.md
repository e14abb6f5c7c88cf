# Sense: the multiplexer's output chains at the slow corner

## What we saw

Once the `sense` bench latched eight cycles after the stop, as the sequencer does, mismatch sample 7 at ss_1v71_105c read +5 ps as A-B +1.43 mV and decided it as T1 < T2 (`signoff sim signoff/quasp.toml sense --corner ss_1v71_105c --samples 10`, schematic multiplexer and DSC, extracted comparator). The ten samples' offsets ran from -5.42 to +2.93 ps, a sigma of about 3.0 ps. Fed by the ring's buffers with the sensing circuit's mismatch and the ring kept nominal (`make dsc-ring-mismatch CORNER=ss_1v71_105c`, aim 4.75 ps), samples 6 and 10 decided -4.86 and -4.96 ps as T1 > T2, with offsets from -3.56 to +6.01 ps around the drawn path's nominal +2.5 ps. Sample 9's -5.01 ps run stopped at the bench's 5 ps check.

## Cause

We repeated single +5 ps decisions of samples 2 and 7 with the kit's `mult` raised on every device except one group of the multiplexer, so that only that group kept its mismatch. Nominal A-B was +32.1 to +32.5 mV, at about 7.25 mV/ps.

| Group that keeps its mismatch | Sample 2 | Sample 7 |
|---|---|---|
| Whole multiplexer | -30.8 mV | -27.9 mV |
| Restore pfets, 4 um | -17.8 mV | -19.5 mV |
| Drive nfets, 4 um | +2.5 mV | -16.8 mV |
| Tap nfets, 8 um | -10.3 mV | +9.9 mV |
| Pass nfets, 6 um | -4.2 mV | -1.9 mV |
| Any other group | within 1.5 mV | within 1.0 mV |

Most of the spread was in the three output chains, which every triple shares. The restore inverter (8/4 um) had a low threshold, chosen for the shared node's slow rise, so on the sensed fall it switched where the node's edge had flattened (105 ps from 90% to 10% at ss_1v71_105c). Its weak pfet then raised a_restore in 139 ps, and the drive's 4 um nfet switched on that slow edge. At 4 um the kit spreads the pfet's threshold by 7.6 mV and the nfet's by 6.9 mV (one sigma), against 3.8 and 3.3 mV at 16 um.

## Attempts

None of these is in the cells yet. Attempts 2 and 3 are commits 7e1932f and 436b88d, beside the main line.

1. Restore pfet and drive nfet at 16 um, nothing else changed. The `sense` bench at ss_1v71_105c decided every sample right, with offsets from -3.18 to +2.55 ps (sigma 1.8 ps). The stronger restore moved its threshold up, where the node's rise through the nfet pass gates is slow, so pa, pb and pc stayed high for 867 ps of the 1250 ps period at ss, 1.71 V, -40 C, against 695 ps before. pc's low time of 383 ps was too short for the DSC's retiming masters: on the `ring` bench at that crossing (controls at 0.45 ns) the run never started, and A-B stayed at +0.5 mV for +4 ps.
2. As attempt 1, with the outputs' falling edge made faster: tap inverter 10/12 um (22 um of gate on each phase instead of 16), pass pfets 4 um, drive pfet 32 um and output nfet 16 um. The outputs stayed high for 733 ps at ss, 1.71 V, -40 C (nominal decks of the sense bench, 25 ns), and the `ring` bench there read right at 0.45 and 1.20 ns (offsets +3.09 and +3.27 ps). The stronger tap pfet fights the tap nfet on the sensed edge, so this cut gives back part of attempt 1's gain: on samples 2, 5 and 9 A-B moved from nominal by -23.9, +22.2 and -23.6 mV, against -21.4, +18.0 and -23.1 mV in attempt 1 and -35.3, +25.2 and -20.2 mV before. The `sense` bench at ss_1v71_105c decided all ten samples right (offsets -3.67 to +2.77 ps, sigma 2.1 ps). Fed by the ring's buffers with mismatch (aim 4.6 ps), sample 4 of ten at ss_1v71_105c still decided -4.75 ps as T1 > T2 (A-B +15.7 mV, offset +5.86 ps), and the other nine read -1.95 to +3.08 ps.
   The same commit held the DSC with 32 by 64 um pulse buffers and 30 by 30 um bias caps, whose drawn offset on the DSC's own bench was -0.46, +0.97 and -1.55 ps at tt, ss and ff against -0.8, +3.3 and -3.0 ps on the present layout (stage widths and coupling breakdown on a debug deck: about six couplings of opposite sign between the two pulse paths and their neighbours at pb's shared edge). Its `.ci/run` decided every `sense` sample right at the three corners (offsets -1.96 to +3.00, -3.62 to +2.85 and -1.46 to +2.10 ps), but the `taps` bench at ff_1v89_m40c stopped: pb crossed mid-supply 0.43 and 1.17 ns after its line fell, while the bench expects the idle outputs to hold from 1 ns on.
3. Keepers on the shared nodes 0.42 by 0.5 um instead of 0.42 by 1 um. The idle node is held only by its keeper while the eight taps switch beside it, and attempt 2 widened the pass pfets on that node and raised the restore's threshold. We did not trace which of the two lets the node move. With these keepers the tap bench at ff_1v89_m40c held (a selected tap moved its phase by 0.091 ps), and so did keepers of 1 by 0.5 um or pass pfets back at 2 um (0.090 and 0.075 ps). At ss_1v71_105c it did not: pa crossed mid-supply 0.79 and 1.55 ns after its line fell.

## Still open

The idle outputs must hold at every corner with the stronger output chains before they go into the cells. A node that no line drives settles between the keeper and a restore whose threshold now sits near mid-supply, so a reset of the idle nodes to a rail, rather than a stronger keeper, is the next attempt. The drawn DSC's offset on the ring's path, about +2.5 ps at ss_1v71_105c, and the DSC's own share of the spread stay as they are until then.
