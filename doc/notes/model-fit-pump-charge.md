# Pump charge per cycle falls short of the held currents

## What we saw

The first settling run at tt_1v80_27c (3 integral and 11 proportional units, `benches/loop.py`, schematic) started 1.45 ns from lock and swung to -1.26 ns before it settled. The model, fitted with the pump currents held at the lock point (6.57 uA integral, 23.9 uA proportional), swung only to -0.54 ns, and the two disagreed by 57% RMS over the first 64 cycles. In the run, vbp fell by 25 mV during the first 1.45 ns pulse, as the held current predicts, and then rose by 11 mV within the 200 ps reset overlap that followed.

## Cause

A deck of the bias generator at the lock point, C2, the ring's gate load and one pump, driven by ideal 1.4 ns pulses, gave the full step of 26 mV with no rise after it. Driven by the transistor PFD, the same pump gave the 25 mV step and then the 11 mV rise in the overlap. So the loss comes with the PFD's edges and the overlap, when the pump's raising side turns on after a long idle spell, not from the current sources themselves. The charge per cycle against the phase error, taken through zero-volt meters with the PFD driving the pump, has slopes of 4.6 uA for the integral pump and 12.4 uA for the proportional pump over offsets of 0.1 to 1.2 ns, 70% and 52% of the held currents. The slopes are close to these at ss_1v71_105c and ff_1v89_m40c too.

## Fix

The fit now takes each pump's up and down current from the slope of its charge per cycle against the phase offset, in a detector run with the PFD driving the pumps (`detector` in `benches/fit.py`), and prints the held currents beside them. A settling run at tt_1v80_27c with the same counts, its fit's currents replaced by these slopes and the model started from the run's own vctrl at the first reference edge, then agreed with the model to 5.2%.

The turn-on loss itself belongs to the pump and PFD design. It halves the proportional path, so the counts are set on the measured charge, not on the held current.
