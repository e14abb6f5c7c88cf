# Preset release pulled vctrl down by 36 mV

## What we saw

The first whole-loop run at tt_1v80_27c (`signoff sim signoff/quasp.toml loop`) held vctrl at 0.789 V under preset, and at the release it fell at once to 0.753 V. The ring then ran at about 866 MHz, 8% fast, and the loop slipped two cycles before it started to settle; it had not settled after 840 ns. A deck of qsp_preset and qsp_loop_filter alone showed the same step of -36 mV.

## Cause

The two leg switches open one after the other. The top pfet's gate carries 0.8 pF and rises within about 3 ns, and the bottom nfet's gate is driven from it, so it opens after the pfet. In that gap the bottom leg alone pulls C1 toward vss through about 800 ohm, a time constant of 16 ns.

## Fix

A transmission gate between the divider's midpoint and vctrl opens straight from the preset input, a gate delay after it falls, and well before either leg switch. With 40 um devices the same deck gave a release step of -1 mV, but the gate's resistance slowed the preset to 92 ns at ss_1v71_105c in the `frontend` bench, against 80 ns. The gate is now 100 um each side and the divider legs take 1.5 times the units (33 and 42, still 0.44 of vdd), which brings the Thevenin resistance to about 300 ohm. The release step is then -2.6 mV, about 5 MHz at the ring's gain.
