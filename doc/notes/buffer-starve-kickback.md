# Phase buffer: starve bias kicked by its own ramp

## What we saw

In the first layout of the starved inverters the switch sat at the rail and the starve transistor sat between it and the output, so the starve transistor's source swung by a few hundred millivolts on every edge. Its gate-source capacitance kicked the starve bias node ng by up to 110 mV peak to peak, which is half the overdrive. The ramp current then fell by up to 40% during the ramp, and the trim moved the delay by only a quarter of what the DAC current predicted. A one-buffer transient at tt_1v80_27c with codes 0 and 15 showed it (ng swinging 0.86 to 0.94 V, 54 ps of range where about 90 ps was expected).

## Fix

The starve transistor now has its source on vss and the switch sits between its drain and the output, as in the usual current-starved inverter. Only the drain-gate overlap couples into ng, and a 50 fF MOS capacitor holds the node. The ripple on ng is now about 6 mV peak to peak and the delay follows the DAC current.
