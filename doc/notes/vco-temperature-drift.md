# Oscillator gain and temperature drift at the typical lock point

## Lock point

At tt, 1.8 V and 27 C the ring runs at 800 MHz in band 3 with vctrl at 0.795 V, 3 mV above the centre of the provisional control window (0.594 to 0.990 V). The ring was loaded by the eight phase buffers at trim code 8, each driving 60 fF, as in the `vco` bench, with vctrl driven through 1 kohm.

| Quantity at the lock point | Value |
|---|---|
| K = df/dvctrl, band 3 | -1856 MHz/V |
| K_p = df/dvbp with vbn held | -493 MHz/V |
| vbp output resistance | 11.2 kohm |
| ring and bias supply current | 0.69 mA (1.24 mW) |

K is the slope between 0.772 and 0.812 V. For K_p and the resistance we held vbn at its lock value (0.797 V) with a source and injected -2, 0 and +2 uA into vbp. vbp moved by 45.0 mV and the frequency by -22.1 MHz. The supply current counts the ring and bias only; the buffers ran from their own supply.

## Drift from -40 to 105 C

We ran band 3 at tt and 1.8 V at -40, 27 and 105 C, and swept vctrl around the lock point.

| Temperature | f at vctrl = 0.795 V | vctrl for 800 MHz |
|---|---|---|
| -40 C | 675 MHz | 0.738 V |
| 27 C | 800 MHz | 0.795 V |
| 105 C | 908 MHz | 0.866 V |

The ring runs faster when hot. At fixed vctrl the threshold voltage of the pfet_01v8_lvt loads falls faster than the mobility, so the load overdrive grows with temperature. The frequency at fixed vctrl and band rises by about 1.6 MHz/C, and the vctrl that gives 800 MHz moves up by 128 mV over the range (0.9 mV/C). A loop that locks at -40 C and is heated to 105 C therefore needs 128 mV of window on the slow side of its lock point, on top of the band step that the search leaves. The drift is smaller at larger overdrive: at vctrl = 0.70 V the same run gives 886 MHz at -40 C and 1054 MHz at 105 C (+19% against +34% at 0.795 V).

## Spread over the corners

Process, supply and temperature together move the ring much more than the ±30% for process and supply in the Budgets section of the Quasp architecture. Band 3 at the window centre runs at 351 MHz at ss, 1.71 V and -40 C, 676 MHz at tt and -40 C, 806 MHz at tt and 27 C, 1125 MHz at ff, 1.89 V and -40 C, and 1237 MHz at ff and 105 C. The slow and cold case sets the limit. There 800 MHz is reached only in band 7, at vctrl of about 0.65 V, 85 mV from the fast end of the window. At ff and 105 C band 0 reaches 800 MHz at about 0.79 V, at the centre.

## With the gate-switched segments

Once the band segments were switched at their gates (see the note on the segment gates), the model's search at tt_1v80_27c keeps band 4, and the `model` bench's fit puts the lock point at vctrl 0.835 V, with a tracked gain of -2226 MHz/V, -594 MHz/V on vbp with vbn held and 9.98 kohm at vbp (`signoff sim signoff/quasp.toml model --corner tt_1v80_27c --at fref_mhz=100`, schematic). The tuning curves of band 4 at -40 and 105 C (`benches/vco.py --curve-points 6` at tt_1v80_27c, the runs behind `doc/plots/tuning_curves.png`) give these figures, interpolated between sweep points 79 mV apart.

| Temperature | f at vctrl = 0.835 V | vctrl for 800 MHz |
|---|---|---|
| -40 C | 648 MHz | 0.776 V |
| 105 C | 937 MHz | 0.910 V |

The drift is 134 mV over the range, as before. The model's ramp from -40 to 105 C and back, with the band frozen, keeps at least 453 mV from the window ends at every corner and both references (the `model` bench rows).
