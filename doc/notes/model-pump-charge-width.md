# Pump charge against pulse width in the model

## What we saw

Once the ring's gain on vbp was restored (see the note on the diode segments' switches), the `loop` bench at ff_1v89_m40c gave 30.2% between the model and the settling run, against 20. The settling run starts in band 1 with the ring about 12% fast at the preset, so the phase error runs out to several nanoseconds before the loop catches it. The run's error peaked at -4.0 ns, the model's at -5.5 ns, and the model's tail then settled faster than the run's (`signoff sim signoff/quasp.toml loop --corner ff_1v89_m40c`, schematic front end with the fitted stand-in, model from the same run's fit).

## Cause

The model ran every pump pulse at one current, the slope of charge against offset that the fit's detector run measured between 0.1 and 1.2 ns. The proportional pump's charge grows faster than that for wide pulses. The same detector deck at the ff lock point, run out to 4 ns, gave 16.9, 48.5 and 86.4 fC at 1.2, 2.5 and 4 ns for the raising side: 14 uA of slope below 1.2 ns and 25 uA between 2.5 and 4 ns, near the 28.7 uA that the pump holds at DC. The integral pump stays linear (4.4 uA at every width). During the ff start the proportional pump ran 3 to 4 ns pulses, so the transistor loop corrected about 1.5 times harder than the model.

The loop resistor is nonlinear too. The bias generator's vbp moved +216 and -141 mV for 15 uA in and out, where its small-signal 11 kohm gives 165 mV, but carrying that curve in the model alone only took the ff figure to 21.7%.

## Fix

The detector run now takes offsets of 2.5 and 4 ns as well, and the fit hands the model each pump side's charge against the pulse width. In the time loop each pump side runs at the table's slope for the time its PFD output has been high, less the reset pulse, with the current stepping at the table's widths. The small-signal currents stay the slopes up to 1.2 ns, which the linear loop uses. At the ramp's ends the shape is the corner's, scaled by each end's own small-signal current.

On the same ff settling run the model then agreed within 2.4%.
