# Settling run with the fitted stand-in

The `loop` bench closes the loop with the transistor PFD, pumps, bias generator, loop filter and preset, and replaces the ring, its buffers and the divider by `behav_oscillator` (`benches/behav/oscillator.spice`). The stand-in is fitted in the same run at the corner: the frequency at the lock point, the gains on vbn with vbp held and on vbp with vbn held, the divider's delay, and the ring's gate loads on vbn and vbp (about 0.8 pF and 0.1 pF at typical, from the ring's admittance at its held operating point). Its phase is a 1 F integrator of the drift from the target, in GHz, so the accumulator holds a few cycles and reltol keeps its meaning. fb is a tanh of a sine of that phase over eight, with 100 ps edges, through 50 ohm and the bench driver into the PFD.

## Start

The drift is held at zero until the preset falls, so the fb edges before the release sit at known times. The reference is placed so that its first edge after the release, 1 ns after it, comes 1.5 ns ahead of fb. The run then counts 300 reference cycles.

## Step and edge placement

We saw the driver's fb edge move with the time step. A deck of the driver alone, fed by the same tanh edge, gave a delay of 76.8 ps at a 1 ps step, and 68 ps and 84 ps at 50 and 100 ps ceilings with ngspice's default truncation-error control, and 22 ps at 200 ps. With trtol=1 every ceiling up to 200 ps gave 76.8 ps within 1.2 ps, and the tanh edge itself within 0.2 ps. The settling run therefore uses trtol=1 with a 200 ps ceiling. ph0's edges are taken where the stand-in's phase passes a whole cycle, which is where ph0 crosses mid-supply, since the phase is smooth between time points and ph0's edge is not.

## Model agreement

The model's step response starts from the run's state at the first reference edge after the release: its phase error and its vctrl. The preset switch drops vctrl by about 2.6 mV as it opens (see the preset release note), which nearly doubles the start's frequency error at typical, and the model has no part for it. The pump currents come from the charge per cycle (see the pump charge note).

## Results

With 3 and 19 units, C2 of 0.2 pF and the gate-switched ring, from the `loop` bench of one `.ci/run` on a clean clone (schematic front end, fitted stand-in):

| Corner | Lock band | Start error | Phase error, last 32 cycles | Frequency error | Model agreement | Slips, run and model |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 4 | 1206 ps | 2.1 ps | 0.8 ppm | 16.6% | 2, 2 |
| ss_1v71_105c | 7 | 1532 ps | 1.1 ps | 0.6 ppm | 11.9% | 0, 0 |
| ff_1v89_m40c | 1 | 1278 ps | 3.2 ps | -0.9 ppm | 18.7% | 0, 0 |

The slips count every pass of the error through half a reference period. At tt_1v80_27c the band kept by the search runs 13% fast at the preset vctrl, and the error swings to about -5.8 ns before it settles (`doc/plots/lock_transient.png`), which the run and the model both count as two slips.
