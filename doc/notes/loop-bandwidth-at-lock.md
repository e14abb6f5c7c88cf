# Loop bandwidth with the pumps' gain at lock

## What we saw

After the diode segments were switched at their sources (proportional pump 19 to 14 units), the model's rows held at every corner: the reference over the bandwidth 20.0 to 29.0, peaking 0.64 to 1.22 dB. The model took each pump side's current from the slope of its charge over 0.1 to 1.2 ns of phase error. Measured across a locked loop's errors, the pumps deliver nearly twice that. With the detector run extended to ±25 and ±50 ps (commit ed454ba, `signoff sim signoff/quasp.toml model`, one run per point, schematic), the same linear loop with each pump's charge across zero gave the reference over the bandwidth of 10.7 to 13.2 at the twelve points that CI runs. Every such row failed the specification's 15, although peaking stayed at 0.34 to 0.65 dB.

| Point, 75 / 100 MHz | One-sided slopes | Charge across ±25 and ±50 ps, the lower |
|---|---|---|
| tt_1v80_27c | 28.1 / 25.8 | 12.84 / 12.85 |
| ss_1v71_105c | 29.0 / 25.9 | 12.39 / 12.75 |
| ff_1v89_m40c | 27.2 / 25.5 | 13.17 / 13.24 |
| ss, -40 C, 1.71 V | 23.3 / 20.1 | 10.69 / 11.40 |
| ss, -40 C, 1.89 V | 24.7 / 23.7 | 11.14 / 11.55 |
| tt, -40 C, 1.71 V | 23.8 / 21.8 | 10.71 / 11.48 |

At ss_1v71_105c and 100 MHz the proportional pump's charge across zero was 31.6 uA at ±25 ps and 29.3 uA at ±50 ps, against the 16.9 uA that the one-sided slope gives; the integral pump 7.0 and 6.8 uA against 4.4.

## Cause

Near lock both PFD outputs run about the reset pulse (about 225 ps), both pump sides are on every cycle, and a small error changes one side's charge at about its held current. Beyond 0.1 ns the side that runs longer turns on after an idle spell and delivers about half of that per unit error. The one-sided fit dropped the step between the two sides' lines as a fixed charge per event; that step changes sign with the error, so near lock it is gain. The model's settling comparison starts 1.2 to 1.5 ns from lock, in the region of the one-sided slopes, so it could not see this.

## Fix

- Model: each pump side's small-signal current is now its charge per unit error over 25 and 50 ps, a line through zero (`pump_charges` in `benches/fit.py`), and the tables that the time loop runs on start at 25 ps. The project rows `loop_bandwidth_at_lock` and `loop_peaking_at_lock` take the worse of the loops with each pump's charge across ±25 and across ±50 ps.
- Circuit: the proportional pump goes from 14 to 8 units, which brings the bandwidth down by about 1.9 times. To keep the damping, C1 goes from 20 to 40 pF (22 plates). Two integral units in place of three would have kept C1, but they narrow the window where the integral pump's up and down currents match, which the ramp leaves at ss_1v71_105c with 75 MHz (see the pump count note). The preset's divider, switches and their drivers are doubled, so that it settles C1 in the same time.

The counts were picked from the fits of the twelve points above: the currents at lock scaled by the count, and C1 scaled. Other sets the same fits gave: 2 integral and 8 proportional units on 20 pF, the reference over 20.5 to 24.2 and 1.14 dB at worst; 3 and 8 on 30 pF, the same; 3 and 7 on 40 pF, 24.0 to 28.3 and 1.12 dB; 3 and 9 on 40 pF, 18.7 to 22.4 and 0.75 dB.

## Figures

With 3 and 8 units on 40 pF, the `model` bench at every crossing of process, supply and temperature, `signoff sim signoff/quasp.toml model --corner CORNER --at temp=T --at vdd=V --at fref_mhz=F`, one run per point (model fitted on the schematic, run before the preset was doubled, which keeps its ratio and so the fit's preset voltage):

| Crossing | Reference over bandwidth at lock, 75 / 100 MHz | Peaking at lock | Lock time | Ramp slips |
|---|---|---|---|---|
| ff, 1.71 V, -40 C | 21.6 / 23.2 | 0.68 / 0.73 dB | 5.2 / 3.5 us | 0 / 0 |
| ff, 1.71 V, 105 C | 25.1 / 26.4 | 0.71 / 0.71 dB | 5.4 / 3.5 us | 0 / 0 |
| ff, 1.89 V, -40 C | 23.7 / 24.0 | 0.81 / 0.80 dB | 5.5 / 3.8 us | 0 / 0 |
| ff, 1.89 V, 105 C | 22.3 / 28.8 | 0.70 / 0.80 dB | 7.2 / 3.5 us | 0 / 0 |
| ss, 1.71 V, -40 C | 20.9 / 22.6 | 0.46 / 0.55 dB | 4.6 / 4.2 us | 0 / 0 |
| ss, 1.71 V, 105 C | 24.0 / 24.8 | 0.53 / 0.54 dB | 4.6 / 3.5 us | 0 / 0 |
| ss, 1.89 V, -40 C | 20.9 / 22.1 | 0.58 / 0.63 dB | 4.9 / 3.5 us | 0 / 0 |
| ss, 1.89 V, 105 C | 25.3 / 26.5 | 0.61 / 0.62 dB | 5.5 / 3.9 us | 0 / 0 |
| tt, 1.71 V, -40 C | 20.5 / 20.9 | 0.61 / 0.61 dB | 4.6 / 3.5 us | 0 / 0 |
| tt, 1.71 V, 105 C | 25.2 / 26.8 | 0.61 / 0.65 dB | 4.7 / 3.5 us | 0 / 0 |
| tt, 1.89 V, -40 C | 22.6 / 23.5 | 0.70 / 0.71 dB | 4.6 / 3.5 us | 0 / 0 |
| tt, 1.89 V, 105 C | 27.4 / 28.1 | 0.71 / 0.72 dB | 4.8 / 3.9 us | 0 / 0 |

The ramp's headroom is positive everywhere except at ss, 1.71 and 1.89 V, -40 C with 75 MHz (-133 and -77 mV), the point that stands open as `control_window`, as before.

## Preset

On 40 pF the old preset would have settled in about twice its 43 to 58 ns, against 80 ns. With every device and resistor count doubled the `frontend` bench gives 43.6, 58.0 and 71.4 ns at tt_1v80_27c, ss_1v71_105c and ss at -40 C (`signoff sim signoff/quasp.toml frontend --corner CORNER`, schematic).

## The planted fault

Halving the proportional mirror took the peaking at ss_1v71_105c with 100 MHz only from 0.53 to 1.44 dB, inside the 1.5 dB that its row holds, since the loop there now has a damping of 1.73. The fault's row moved to the point with the least damping, ff_1v89_m40c with 75 MHz (1.35), where it takes the peaking from 0.81 to 1.98 dB (`signoff sim` of the `model` bench on a patched copy).

## In-lock correction

With 8 proportional units the `loop` bench's in-lock run at ss_1v71_105c gave `correction_right` 0: after the late reference step vbp read -0.10 mV. The phase error did shrink (-215 to -170 ps in four cycles). vbp was read at the reference edges, before that cycle's pump pulse starts and a whole cycle after the last one, so the reading held only what was left of the proportional pump's kicks, about a tenth of a millivolt at ss, beside a dip of the same size at the edge. The levels are now each node's mean over whole reference cycles, one before the step and four after. On the same run's waveforms vbp then moves +1.60 and -4.03 mV for the two steps, and vctrl +0.046 and -0.052 mV, each the right way, and the same at tt_1v80_27c and ff_1v89_m40c.
