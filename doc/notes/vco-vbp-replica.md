# vbp replica: scaling by length put vbp off vctrl

## What we saw

The vbp replica must run at a fraction of a stage current, so that its 1/gm is near 10 kohm, and it must be band-trimmed with the stage. The band0 segment of a stage load is already 0.42 um wide, the kit minimum for pfet_01v8_lvt, so the replica cannot be scaled down in width. The first version scaled it in length instead (loads and tail 2 to 5 times longer than in the stage).

DC sweeps of qsp_bias over the control window at tt, ss and ff, at -40 and 105 C, showed vbp 60 to 220 mV below vctrl for the long-device versions. Long pfet_01v8_lvt and nfet_01v8 devices do not keep the threshold voltages of the short ones, so the replica ran at another current density than the stage. With vbp 200 mV low the bias devices of the loads overpowered the tail, the first ring transient at tt did not swing down to vctrl, and ph0 did not toggle.

## Fix

Every device of the vbp replica is now a stack of four unit devices of the stage's own width and length. The stacked leg carries about a fifth of the stage current with the short-channel thresholds, so vbp follows vctrl and its output resistance is about 11 kohm at the typical lock point. The same sweeps, in band 3, now give vbp within 29 mV of vctrl over the window at every corner and temperature. The pump bias leg uses the same stacks.
