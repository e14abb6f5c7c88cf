# Preset release pulled vctrl down by 36 mV

## What we saw

The first whole-loop run at tt_1v80_27c (`signoff sim signoff/quasp.toml loop`) held vctrl at 0.789 V under preset, and at the release it fell at once to 0.753 V. The ring then ran at about 866 MHz, 8% fast, and the loop slipped two cycles before it started to settle; it had not settled after 840 ns. A deck of qsp_preset and qsp_loop_filter alone showed the same step of -36 mV.

## Cause

The two leg switches open one after the other. The top pfet's gate carries 0.8 pF and rises within about 3 ns, and the bottom nfet's gate is driven from it, so it opens after the pfet. In that gap the bottom leg alone pulls C1 toward vss through about 800 ohm, a time constant of 16 ns.

## Fix

A transmission gate (nfet and pfet, 40 um each) between the divider's midpoint and vctrl opens straight from the preset input, a gate delay after it falls, and well before either leg switch. The same deck now gives a release step of -1 mV.
