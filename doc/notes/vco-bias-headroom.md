# Bias amplifier: no room for a high vbn

## What we saw

With a narrow tail unit (0.6 um at L=0.3) the stage tail runs at a high current density, and vbn has to reach about 0.95 V at the fast end of the window. The bias amplifier has a pfet_01v8_lvt input pair on vctrl, so its output cannot rise much above vctrl plus one source-gate voltage. The DC sweeps of qsp_bias put the replica's low level up to 130 mV above vctrl (ff and 105 C), and 50 mV at tt, at the fast end of the window then in use (0.30 of vdd), against the 20 mV allowed.

## Fix

The tail unit was widened to 1.7 um, which lowers vbn at the lock point to about 0.8 V at tt. The replica error is now under 12 mV over the window at every corner at -40 and 105 C, and 20 mV only below the window at ff and 105 C.

The phase buffers mirror vbn into their own tails, so their tail width is sized against this current density. At the window centre at tt a band 3 stage carries 125 uA in 11.9 um of tail width (7 units of 1.7 um), 55 uA at ss and -40 C, and 206 uA at ff and 105 C.
