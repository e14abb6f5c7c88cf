# Drawn comparator against its schematic

We ran the comparator's own bench and the `sense` and `dsc` benches twice, once with the comparator's schematic and once with the netlist extracted from its drawn layout (capacitance only, as signoff extracts it). The mux and the DSC are schematics in every run. The `sense` and `dsc` benches are those of this commit, which read `cmp` 4 ns after the latch clock (`doc/notes/layout-comparator-timing.md`). The runs were:

| Run | Command |
|---|---|
| comparator, extracted | `signoff sim signoff/quasp_comparator.toml comparator --corner CORNER --samples 10 -j 1` |
| comparator, schematic | the same with `--schematic` |
| sense, extracted | `signoff sim signoff/quasp.toml sense --corner CORNER --samples 10 -j 3` (`-j 2` at tt and ff) |
| sense, schematic | the same with `--schematic` |
| dsc, extracted | `signoff sim signoff/quasp.toml dsc --corner CORNER -j 2` |
| dsc, schematic | `signoff sim signoff/quasp.toml dsc --corner CORNER --schematic -j 1` |

signoff numbers the devices of an extracted netlist afresh, so a sample's mismatch lands on other devices than in the schematic. A comparator sample therefore has a different offset in the two netlists, and only the spread compares.

## Comparator

### Offset

Input offset at the DSC's common level, ten mismatch samples at each corner (`comparator` bench).

| Corner | Schematic: largest, mean, sigma | Extracted: largest, mean, sigma |
|---|---|---|
| tt_1v80_27c | 4.08, +0.57, 2.45 mV | 4.39, -0.06, 2.60 mV |
| ss_1v71_105c | 4.61, +0.65, 2.57 mV | 4.73, -0.04, 2.79 mV |
| ff_1v89_m40c | 3.98, +0.49, 2.34 mV | 4.11, -0.08, 2.45 mV |

The drawn comparator's spread is 5% to 9% wider, and both hold the 5 mV row at every corner. The largest is sample 5 at every corner in the extracted runs.

### Decision time

The time from the latch clock's source edge in the `sense` runs until `cmp` passes the level at which the bench reads it, 80% of vdd rising or 20% falling. A run shows it only where `cmp` changes state, which depends on the level that the operating point left in the hold latch, so the count of runs behind each range is given.

| Corner | Change | Schematic | Extracted |
|---|---|---|---|
| tt_1v80_27c | 0 to 1 | 0.42 to 0.48 ns (2) | 0.83 to 0.91 ns (9) |
| tt_1v80_27c | 1 to 0 | 0.49 to 0.53 ns (8) | 1.17 ns (1) |
| ss_1v71_105c | 0 to 1 | 0.55 to 0.65 ns (6) | 1.08 to 1.20 ns (9) |
| ss_1v71_105c | 1 to 0 | 0.67 to 0.74 ns (4) | 1.62 ns (1) |
| ff_1v89_m40c | 0 to 1 | 0.32 to 0.33 ns (2) | 0.63 to 0.68 ns (6) |
| ff_1v89_m40c | 1 to 0 | 0.37 to 0.39 ns (8) | 0.90 to 0.92 ns (4) |

The drawn comparator takes about twice as long as its schematic, and it turns `cmp` from 1 to 0 more slowly than from 0 to 1. Its slowest, 1.62 ns in sample 6 at ss_1v71_105c, is well inside the 4 ns read. The `dsc` runs without mismatch agree: 0.44 against 0.86 ns at tt_1v80_27c and 0.57 against 1.12 ns at ss_1v71_105c, rising in both.

## Sense A-B per sample

Ten mismatch samples at each corner, A-B at the latch and the offset that the bench refers to T1-T2 (`sense` bench). Every sample decides both signs right with either netlist at every corner, so sense_sign holds on the extracted comparator.

The offset moves by at most 0.07 ps between the two netlists, so the mux's and the DSC's mismatch land on the same devices in both. A-B moves by up to 4% of its value, in either direction from one sample to the next. That follows the comparator's own mismatch, drawn afresh in the extracted netlist, most likely through the load that its input pair puts on each cap.

### tt_1v80_27c

| Sample | A-B at +5 ps, schematic | extracted | A-B at -5 ps, schematic | extracted | Offset, schematic | extracted |
|---|---|---|---|---|---|---|
| 1 | +49.787 | +49.765 | -43.146 | -43.092 | +0.357 | +0.359 |
| 2 | +12.846 | +12.714 | -83.990 | -83.374 | -3.673 | -3.677 |
| 3 | +56.009 | +56.498 | -39.949 | -40.543 | +0.837 | +0.822 |
| 4 | +63.560 | +62.261 | -32.761 | -32.042 | +1.599 | +1.602 |
| 5 | +57.706 | +56.715 | -40.383 | -38.787 | +0.883 | +0.939 |
| 6 | +50.822 | +52.239 | -43.486 | -44.298 | +0.389 | +0.411 |
| 7 | +30.523 | +31.416 | -64.512 | -65.457 | -1.788 | -1.757 |
| 8 | +20.058 | +20.024 | -74.155 | -74.429 | -2.871 | -2.880 |
| 9 | +21.293 | +20.858 | -71.615 | -71.238 | -2.708 | -2.735 |
| 10 | +64.449 | +63.905 | -30.125 | -29.309 | +1.815 | +1.856 |

### ss_1v71_105c

| Sample | A-B at +5 ps, schematic | extracted | A-B at -5 ps, schematic | extracted | Offset, schematic | extracted |
|---|---|---|---|---|---|---|
| 1 | +46.268 | +46.257 | -24.014 | -23.982 | +1.583 | +1.586 |
| 2 | +9.589 | +9.478 | -64.035 | -63.610 | -3.698 | -3.703 |
| 3 | +49.550 | +50.029 | -22.866 | -23.140 | +1.842 | +1.837 |
| 4 | +57.610 | +56.350 | -15.392 | -15.153 | +2.892 | +2.881 |
| 5 | +47.851 | +46.838 | -26.634 | -25.752 | +1.424 | +1.452 |
| 6 | +47.845 | +49.130 | -24.064 | -24.420 | +1.653 | +1.680 |
| 7 | +23.556 | +24.175 | -48.650 | -49.349 | -1.738 | -1.712 |
| 8 | +11.813 | +11.824 | -59.489 | -59.662 | -3.343 | -3.346 |
| 9 | +19.873 | +19.504 | -50.891 | -50.637 | -2.192 | -2.219 |
| 10 | +62.822 | +61.998 | -8.839 | -8.637 | +3.767 | +3.777 |

### ff_1v89_m40c

| Sample | A-B at +5 ps, schematic | extracted | A-B at -5 ps, schematic | extracted | Offset, schematic | extracted |
|---|---|---|---|---|---|---|
| 1 | +61.467 | +61.414 | -61.708 | -61.635 | -0.010 | -0.009 |
| 2 | +26.902 | +26.732 | -101.995 | -101.188 | -2.913 | -2.910 |
| 3 | +65.654 | +66.224 | -61.584 | -62.495 | +0.160 | +0.145 |
| 4 | +72.281 | +71.099 | -53.534 | -52.177 | +0.745 | +0.767 |
| 5 | +71.126 | +70.221 | -58.260 | -55.906 | +0.497 | +0.568 |
| 6 | +59.600 | +61.057 | -63.692 | -65.093 | -0.166 | -0.160 |
| 7 | +46.304 | +47.397 | -78.304 | -79.696 | -1.284 | -1.271 |
| 8 | +35.794 | +35.738 | -87.896 | -88.213 | -2.106 | -2.117 |
| 9 | +30.371 | +30.057 | -92.905 | -92.177 | -2.536 | -2.541 |
| 10 | +72.613 | +72.259 | -51.828 | -50.553 | +0.835 | +0.884 |

## DSC gain and offset

The `dsc` bench without mismatch. The offset DAC's runs read only A-B and no decision, so the comparator enters them only as a load on the caps.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| A-B at +5 ps | 39.371 mV | 39.330 mV | 33.826 mV | 33.790 mV | 51.880 mV | 51.836 mV |
| A-B at -5 ps | -56.082 mV | -55.988 mV | -38.307 mV | -38.251 mV | -74.299 mV | -74.156 mV |
| Gain | 9.545 mV/ps | 9.532 mV/ps | 7.213 mV/ps | 7.204 mV/ps | 12.618 mV/ps | 12.599 mV/ps |
| Offset | -0.875 ps | -0.874 ps | -0.311 ps | -0.310 ps | -0.888 ps | -0.886 ps |
| DAC step up, 800 MHz | 0.2505 ps | 0.2504 ps | 0.2359 ps | 0.2359 ps | 0.2776 ps | 0.2776 ps |
| DAC step down, 800 MHz | 0.2504 ps | 0.2504 ps | 0.2359 ps | 0.2359 ps | 0.2776 ps | 0.2775 ps |
| Step between 0x00 and 0x80 | 0.0000 ps | 0.0000 ps | 0.0000 ps | 0.0000 ps | 0.0000 ps | 0.0000 ps |

Both decisions have the right sign in all six runs. The extracted comparator lowers the gain by 0.1% to 0.2%, which fits the little capacitance that its drawn wiring adds to the caps, and it moves the offset by no more than 0.002 ps. The DAC steps agree to the fourth decimal.
