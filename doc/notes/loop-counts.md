# Pump counts and C2 from the fitted model

The counts `mint` and `mprop` in `qsp_cp` and C2 in `qsp_loop_filter` are set from the `model` bench, which fits the loop at each corner and reference and evaluates the sampled loop. The aim was a damping near 1.25, a bandwidth within the reference over 18 to 30, peaking of at most 1.1 dB and the ripple pole at least 5 times the bandwidth, at every corner and at 75 and 100 MHz.

## What we saw

- The first cut, 3 and 11 units with C2 of 1 pF, gave a damping of 0.58, the reference over 40 and 2.97 dB of peaking at tt_1v80_27c with 100 MHz (`signoff sim signoff/quasp.toml model --corner tt_1v80_27c`, schematic). The pumps deliver 52 to 70% of their held current when the PFD drives them (see the pump charge note), and the model is fitted on that charge.
- The bias generator's own output capacitance and the ring's gate load add about 0.22 pF on vbp. With R near 11 kohm, C2 of 0.5 pF or more puts the ripple pole under 5 times a bandwidth of the reference over 22.
- The ring's gain on vbp, which carries the whole damping, runs from -778 MHz/V at ss_1v71_105c to +364 MHz/V at ff_1v89_m40c with 75 MHz (see the note on the ring's gain on vbp). At the three cases where it is usable the damping of one set of counts still spreads by a factor of 2.
- The charge per proportional unit grows with the count, from 1.1 uA at 11 units to 1.35 uA at 22 at typical, so a count found from the 11-unit fit came out wider than planned: 4 and 22 units gave the reference over 13.2 at ss_1v71_105c with 100 MHz, under the specification's 15.

## Choice

3 integral and 19 proportional units, and C2 of 0.2 pF (W = L = 9.85 um). The counts balance the three usable cases: typical with 100 MHz gets the plan's figures, and both slow cases keep some margin to the specification's limits. We also ran 2 and 17 units, which the 11-unit fit favoured for margin, but with two integral units the window where up and down match shrank to 0.73 to 0.79 V at ss_1v71_105c with 75 MHz, and the ramp left it by 126 mV.

| Case (`model` bench, schematic) | Lock band | Damping | Reference over bandwidth | Peaking | Ripple pole over bandwidth | Lock | Ramp slips, headroom |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c, 100 MHz | 3 | 1.12 | 29.2 | 1.09 dB | 9.9 | 3.5 us | 0, 530 mV |
| ss_1v71_105c, 100 MHz | 6 | 2.20 | 16.9 | 0.36 dB | 5.1 | 3.5 us | 0, 498 mV |
| ss_1v71_105c, 75 MHz | 3 | 0.96 | 36.4 | 1.39 dB | 11.0 | 4.6 us | 0, 514 mV |
| ff_1v89_m40c, 100 MHz | 1 | 0.08 | 50.3 | 16.6 dB | 19.9 | 4.5 us | 0, 671 mV |
| ff_1v89_m40c, 75 MHz | 0 | none, kp +364 MHz/V | none | none | none | no lock | no lock |
| tt_1v80_27c, 75 MHz | 1 | none, kp +35 MHz/V | none | none | none | 15.1 us | 527, 576 mV |

Each row is one run of `signoff sim signoff/quasp.toml model --corner CORNER --at fref_mhz=REF`. The damping is not given where kp is positive, since the linear loop is unstable there. The ramp at tt_1v80_27c with 75 MHz runs in band 2, the band the search keeps at -40 C, on the corner fit's kp of band 1, so its slips say more about the fit than about band 2.

## With the gate-switched ring

Once the ring's band segments were switched at their gates (see the note on the segment gates), kp kept its sign in every band, and the same counts and C2 meet every model row at the three corners and both references. Each row is one run of `signoff sim signoff/quasp.toml model --corner CORNER --at fref_mhz=REF` on the schematic.

| Case | Lock band | kp (MHz/V) | Damping | Reference over bandwidth | Peaking | Ripple pole over bandwidth | Lock | Ramp slips, headroom |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c, 100 MHz | 4 | -594 | 1.15 | 25.6 | 1.05 dB | 11.3 | 3.7 us | 0, 569 mV |
| tt_1v80_27c, 75 MHz | 2 | -590 | 1.31 | 23.8 | 0.85 dB | 10.4 | 5.0 us | 0, 623 mV |
| ss_1v71_105c, 100 MHz | 7 | -411 | 1.07 | 27.8 | 1.18 dB | 11.5 | 3.5 us | 0, 453 mV |
| ss_1v71_105c, 75 MHz | 4 | -496 | 1.25 | 27.0 | 0.92 dB | 12.1 | 5.0 us | 0, 547 mV |
| ff_1v89_m40c, 100 MHz | 1 | -817 | 1.55 | 18.5 | 0.65 dB | 8.9 | 3.5 us | 0, 672 mV |
| ff_1v89_m40c, 75 MHz | 0 | -707 | 1.42 | 21.2 | 0.75 dB | 10.4 | 5.1 us | 0, 653 mV |

The peaking at ss_1v71_105c with 100 MHz is 0.08 dB over the plan's 1.1 dB aim and well inside the specification's 1.5 dB. At that case the band search at -40 C first missed its lock point within three steps, because the ring's gain at 430 MHz is far from the typical guess that sizes the first step; the fit now allows five steps.
