# Quasp

Quasp is an eight-phase 800 MHz clock generator for the PHY of a wide stacked-memory interface, on SKY130 at 1.8 V ±5% from -40 to 105 °C. A self-biased ring PLL multiplies a 75 to 100 MHz reference by 8. Eight variable-delay buffers carry the ring's eight phases, 45° apart, to the PHY. One shared delay-sensing circuit (DSC) compares neighbouring phase spacings so that the buffers can be trimmed in the background, and the same circuit read out without trimming serves as a self-test of the spacing after packaging.

```
ref -> PFD -> pumps -> bias generator -> 4-stage ring -> 8 phase buffers -> ph[7:0]
       (reset while  | C1 on vctrl  | C2 on vbp   band[2:0]   trim 8 x 4 bit
        preset)
fb  <- /2 static <- /2 static <- /2 TSPC <- ph0
cal_clk <- /2 static <- fb
ph[7:0] -> mux (3 of 8) -> up/down generator -> two pumps, two caps -> comparator -> cmp
```

The circuits are hand-written SPICE subcircuits in `cells/`, one leaf cell per file, with the parents `qsp_ring`, `qsp_divider` and `qsp_pll` built only from leaves. Benches are in `benches/`, the measurement code in `quasp/`, and the design notes in `doc/`.

## Results

All figures below are from the schematic (transistors with junction areas and estimated wire loads), run through `signoff sim` on the bench named (the `frontend` figures from the same script run directly with the corner's environment); no layout is drawn yet.

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c | Run |
|---|---|---|---|---|
| Lowest frequency, slowest band (at most 600 MHz) | 174 / 370 MHz | 65 / 225 MHz | 532 MHz at 105 C | `vco`, at -40 / 105 C |
| Highest frequency, fastest band (at least 800 MHz) | 1603 / 1640 MHz | 1016 / 1210 MHz | 2148 MHz at 105 C | `vco`, at -40 / 105 C |
| Smallest band overlap (at least 5%) | 215 / 68% | 397 / 97% | 47% at 105 C | `vco`, at -40 / 105 C |
| Right sign at +5 and -5 ps, with mismatch (every sample) | 7 of 7 finished samples right (3 hit a 10-minute limit since raised); offsets -1.9 to +1.3 ps | 10 of 10 right; offsets -1.5 to +4.2 ps | 10 of 10 right; offsets -1.6 to +1.6 ps | `sense` |
| Trim DNL (at most 1 LSB) | 0.45 LSB (LSB 2.79 ps) | 0.43 LSB (LSB 3.69 ps) | 0.46 LSB (LSB 2.00 ps) | `trimstep` |
| Edge move with 300 ps bit skew (at most 2.7 ps) | 1.10 ps | 1.93 ps | 0.72 ps | `trimstep` |
| PFD reset pulse (150 to 250 ps) | 194 ps | 240 ps | 157 ps | `frontend` |
| Integral pump mismatch over its window (at most 5%) | 4.3% | 4.9% | 3.0% | `frontend` |
| Preset settling (at most 80 ns) | 43 ns | 58 ns | 31 ns | `frontend` |
| Lock on transistors, phase and frequency (100 ps, 100 ppm) | 38.8 ps, 166 ppm (not met); sense right at -11.1 and +11.7 ps; 11.4 mW | still settling: 388 ps, -954 ppm | no complete run | `loop`, before the preset's output switch was widened to 100 um |

At the typical lock point (band 3, 800 MHz, vctrl 0.795 V) the oscillator gain is -1856 MHz/V on vctrl and -493 MHz/V on vbp with vbn held, and the bias generator's output resistance is 11.2 kohm (ring and bias runs outside signoff). The loop model, spacing, jitter, logic and flow rows are not built yet.

Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints. The ff_1v89_m40c oscillator case at -40 C had no complete `vco` run when this table was written.

`doc/plots/tuning_curves.png` shows the eight bands at tt_1v80_27c at -40 and 105 C (`vco`). `doc/plots/lock_transient.png` shows the first whole-loop run at tt_1v80_27c (`loop`, 14 proportional pump units, before the preset's output switch): the 36 mV step on vctrl at preset release, the cycle slips it caused, and the settling that followed. Both fixes are described in `doc/notes/`.

## Running it

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off.

Set up and run the main job, the whole transistor loop at the typical corner:

```
make setup && make loop
```

Run the tests, which are the unit tests and `signoff run signoff/quasp.toml` over every corner:

```
make test
```

`.ci/run` does the same from a clean clone. One bench at one corner is `make vco CORNER=ss_1v71_105c`, and `make plots` redraws the plots in `doc/plots/` from runs.
