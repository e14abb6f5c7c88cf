# Diode segments switched at their sources

## What we saw

At -40 C with slow or typical transistors the search keeps band 7, and with a 100 MHz reference the lock point sits below the preset. There the ring's gain on vbp with vbn held, which is all the damping the loop has, collapsed or changed sign. The model bench on 0e7bc53 (`signoff sim signoff/quasp.toml model --corner ss_1v71_105c --at temp=-40 --at vdd=1.71 --at fref_mhz=100`, and the same at tt_1v80_27c) gave these lock points (schematic fits).

| Crossing, 100 MHz | Lock band, vctrl | kp | Loop |
|---|---|---|---|
| ss, 1.71 V, -40 C | 7, 0.618 V | +366 MHz/V | no damping, no lock within 4000 cycles |
| ss, 1.89 V, -40 C | 7, 0.786 V | +0.9 MHz/V | no damping |
| tt, 1.71 V, -40 C | 7, 0.731 V | -100 MHz/V | damping 0.14, 11.7 dB of peaking |

The gain followed the swing, not the temperature. The fit's bias and held-gain runs (`Bench.bias` and `Bench.held_gains` of `benches/fit.py`, band 7 at ss, 1.71 V, -40 C, at a fixed vctrl) gave +200, -63 and -450 MHz/V at vctrl 0.66, 0.70 and 0.74 V, and band 3 at the same crossing gave -188 MHz/V at 0.62 V. The segments also stopped adding speed: at the preset band 7 ran at 465 MHz and band 6 at 460 MHz, where one more unit of eleven should add about 7%.

## Cause

Each load segment's diode took its gate from the output through a minimum transmission gate. The gate's nfet passes the low level slowly and its pfet hardly at all below about 0.7 V when cold, so the diode's gate lagged the output and stopped short of the low level. In the held-gain deck at vbn 0.823 V and vbp 0.641 V (band 7, ss, 1.71 V, -40 C, run for 12 ns at 5 ps steps with `v(xstage1.dp2)` written) the output swung from 0.65 to 1.66 V and the four-unit segment's diode gate from 0.88 to 1.66 V. As vbp rose from 0.616 to 0.666 V, that gate's low level fell from 0.95 to 0.81 V, so the segments' diodes carried more of the load and the ring ran faster (675 to 686 MHz) where a weaker bias device should slow it. The larger the swing (vdd - vctrl, above about 1 V), the further the gate fell short and the more of the load came from these lagging diodes.

## Fix

Each diode segment keeps its gate on the output and is switched at its source by a pfet of 1.5 um a unit, which drops 14 to 23 mV at the lock points. The bias segments stay switched at their gates, so no off segment has a node that vbp charges (see the note on the segment gates). An off diode's source floats, but the diode conducts only while that node is a threshold above the output, so the node settles there and draws leakage alone. The replica in `qsp_bias` is switched the same way.

With the source switches the ring's frequency follows vbp at every lock point, and the segments carry their share of the speed (band 7 at 597 MHz and band 6 at 558 MHz at the preset, ss, 1.71 V, -40 C). The held-gain runs at ss, 1.71 V, -40 C gave -1645 and -1479 MHz/V at vctrl 0.66 and 0.74 V. Since kp is now two to four times larger, the proportional pump went from 19 to 14 units, chosen on the fitted linear loop at the corners and crossings below.

## Results

Every crossing of supply and temperature with typical, slow and fast transistors, at both references, on the same cells (`signoff sim signoff/quasp.toml model --corner tt_1v80_27c,ss_1v71_105c,ff_1v89_m40c --at temp=-40,105 --at vdd=1.71,1.89 --at fref_mhz=75,100`, outside CI, schematic fits, model figures). The kp columns are the ring's gain on vbp at the ramp's lock points at -40 and 105 C, in the band the search keeps at -40 C. The rows at -40 C with slow process, and with typical process at 1.71 V, are the points of the project's cold rows.

| Crossing | Reference | Lock band | kp at -40 / 105 C (MHz/V) | Damping | Reference over bandwidth | Peaking | Lock | Ramp slips | Ramp headroom |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.71 V, -40 C | 75 MHz | 3 | -1108 / -593 | 1.21 | 23.9 | 0.96 dB | 4.63 us | 0 | 572 mV |
| tt, 1.71 V, -40 C | 100 MHz | 6 | -1498 / -746 | 1.35 | 21.9 | 0.81 dB | 3.48 us | 0 | 529 mV |
| tt, 1.71 V, 105 C | 75 MHz | 1 | -1106 / -593 | 1.20 | 30.9 | 0.98 dB | 4.63 us | 0 | 572 mV |
| tt, 1.71 V, 105 C | 100 MHz | 3 | -1502 / -742 | 1.31 | 28.7 | 0.85 dB | 3.48 us | 0 | 525 mV |
| tt, 1.89 V, -40 C | 75 MHz | 1 | -863 / -493 | 1.12 | 26.1 | 1.09 dB | 4.63 us | 0 | 699 mV |
| tt, 1.89 V, -40 C | 100 MHz | 3 | -1133 / -626 | 1.22 | 24.6 | 0.96 dB | 3.48 us | 0 | 669 mV |
| tt, 1.89 V, 105 C | 75 MHz | 0 | -864 / -488 | 1.12 | 34.2 | 1.08 dB | 4.63 us | 0 | 703 mV |
| tt, 1.89 V, 105 C | 100 MHz | 2 | -1131 / -628 | 1.20 | 32.0 | 0.98 dB | 3.50 us | 0 | 672 mV |
| ss, 1.71 V, -40 C | 75 MHz | 7 | -1468 / -838 | 1.41 | 23.3 | 0.75 dB | 4.63 us | 0 | -134 mV |
| ss, 1.71 V, -40 C | 100 MHz | 7 | -1645 / -880 | 1.56 | 20.0 | 0.64 dB | 3.73 us | 0 | 568 mV |
| ss, 1.71 V, 105 C | 75 MHz | 3 | -1489 / -832 | 1.30 | 29.0 | 0.86 dB | 4.63 us | 0 | 544 mV |
| ss, 1.71 V, 105 C | 100 MHz | 5 | -1647 / -881 | 1.48 | 25.9 | 0.69 dB | 3.48 us | 0 | 525 mV |
| ss, 1.89 V, -40 C | 75 MHz | 4 | -1186 / -671 | 1.24 | 24.7 | 0.92 dB | 4.63 us | 0 | -78 mV |
| ss, 1.89 V, -40 C | 100 MHz | 6 | -1428 / -777 | 1.31 | 23.7 | 0.85 dB | 3.48 us | 0 | 645 mV |
| ss, 1.89 V, 105 C | 75 MHz | 2 | -1181 / -642 | 1.22 | 31.8 | 0.95 dB | 4.87 us | 0 | 641 mV |
| ss, 1.89 V, 105 C | 100 MHz | 4 | -1498 / -825 | 1.30 | 30.0 | 0.86 dB | 3.48 us | 0 | 614 mV |
| ff, 1.71 V, -40 C | 75 MHz | 1 | -884 / -505 | 1.14 | 24.4 | 1.06 dB | 4.66 us | 0 | 570 mV |
| ff, 1.71 V, -40 C | 100 MHz | 2 | -1068 / -563 | 1.27 | 23.0 | 0.90 dB | 3.48 us | 0 | 616 mV |
| ff, 1.71 V, 105 C | 75 MHz | 0 | -886 / -482 | 1.11 | 33.0 | 1.11 dB | 4.89 us | 0 | 570 mV |
| ff, 1.71 V, 105 C | 100 MHz | 1 | -1165 / -595 | 1.27 | 28.9 | 0.89 dB | 3.48 us | 0 | 533 mV |
| ff, 1.89 V, -40 C | 75 MHz | 0 | -717 / -404 | 1.05 | 27.0 | 1.20 dB | 4.98 us | 0 | 676 mV |
| ff, 1.89 V, -40 C | 100 MHz | 1 | -920 / -532 | 1.15 | 25.5 | 1.05 dB | 3.48 us | 0 | 690 mV |
| ff, 1.89 V, 105 C | 75 MHz | 0 | -717 / -435 | 1.12 | 32.8 | 1.09 dB | 5.61 us | 0 | 682 mV |
| ff, 1.89 V, 105 C | 100 MHz | 0 | -919 / -532 | 1.18 | 31.8 | 1.00 dB | 3.48 us | 0 | 670 mV |

## Left open

At ss, 1.71 V, -40 C with a 75 MHz reference the lock point moved up to 0.739 V, and the integral pump's down current there falls 5.3% below its up current between 0.79 and 0.9 V, so the fit's control window ends at 0.791 V. The ramp then takes vctrl to 0.924 V at 105 C and prints -134 mV of headroom against that cold window (-78 mV at 1.89 V), with no slip. The window is measured at the corner's temperature alone, and at 105 C the same pump holds to 1.4 V. This stands in `signoff/pending` as `control_window`.
