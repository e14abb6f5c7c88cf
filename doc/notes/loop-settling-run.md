# Settling run with the fitted stand-in

The `loop` bench closes the loop with the transistor PFD, pumps, bias generator, loop filter and preset, and replaces the ring, its buffers and the divider by `behav_oscillator` (`benches/behav/oscillator.spice`). The stand-in is fitted in the same run at the corner: the frequency at the lock point, the gains on vbn with vbp held and on vbp with vbn held, the divider's delay, and the ring's gate loads on vbn and vbp (about 0.8 pF and 0.1 pF at typical, from the ring's admittance at its held operating point). Its phase is a 1 F integrator of the drift from the target, in GHz, so the accumulator holds a few cycles and reltol keeps its meaning. fb is a tanh of a sine of that phase over eight, with 100 ps edges, through 50 ohm and the bench driver into the PFD.

## Start

The drift is held at zero until the preset falls, so the fb edges before the release sit at known times. The reference is placed so that its first edge after the release, 1 ns after it, comes 1.5 ns ahead of fb. The run then counts 300 reference cycles.

## Step and edge placement

We saw the driver's fb edge move with the time step. A deck of the driver alone, fed by the same tanh edge, gave a delay of 76.8 ps at a 1 ps step, and 68 ps and 84 ps at 50 and 100 ps ceilings with ngspice's default truncation-error control, and 22 ps at 200 ps. With trtol=1 every ceiling up to 200 ps gave 76.8 ps within 1.2 ps, and the tanh edge itself within 0.2 ps. The settling run therefore uses trtol=1 with a 200 ps ceiling. ph0's edges are taken where the stand-in's phase passes a whole cycle, which is where ph0 crosses mid-supply, since the phase is smooth between time points and ph0's edge is not.

## Model agreement

The model's step response starts from the run's state at the first reference edge after the release: its phase error and its vctrl. The preset switch drops vctrl by about 2.6 mV as it opens (see the preset release note), which nearly doubles the start's frequency error at typical, and the model has no part for it. The pump currents come from the charge per cycle (see the pump charge note).

## Results

With 3 and 19 units and C2 of 0.2 pF, on the schematic:

| Corner | Start error | Phase error, last 32 cycles | Frequency error | Model agreement | Slips, run and model |
|---|---|---|---|---|---|
| tt_1v80_27c | 1430 ps | 2.5 ps | 0.4 ppm | 6.6% | 0, 0 |
| ss_1v71_105c | 1397 ps | 12.6 ps | -11.4 ppm | 4.0% | 0, 0 |
| ff_1v89_m40c | 1293 ps | 1323 ps | -3880 ppm | 24% | 3, 1 |

The typical row is from `signoff sim signoff/quasp.toml loop --corner tt_1v80_27c` (8.3 CPU minutes for the fit and the settling run). The ss row is the settling run of the same command at ss_1v71_105c, whose in-lock run then failed in its own start run, so the bench printed nothing; the figures were taken from that run's `settling.raw` by the bench's own `settling_figures`. The ff row is `python3 benches/loop.py --settling-only` at ff_1v89_m40c with the project's own model header (13.1 CPU minutes). At ff the ring's gain on vbp is near zero in the lock band, the loop has almost no damping and was still swinging after 300 cycles (see the note on the ring's gain on vbp). At typical the error stayed within 25 ps from cycle 75 on.
