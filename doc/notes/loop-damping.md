# Loop damping from the measured oscillator gains

## What we saw

The pumps were first sized for 8 uA integral and 12 uA proportional, on the assumption that a kick on vbp moves the ring about as much as the same step on vctrl. The oscillator runs at the typical lock point (band 3, 800 MHz, vctrl 0.795 V) gave -1856 MHz/V on vctrl but only -493 MHz/V on vbp with vbn held, and 11.2 kohm at the bias generator's output. With those figures the proportional path gave a damping of about 0.4, which peaks far above the 1.5 dB allowed.

## Fix

The natural frequency depends on the integral pump and C1 alone. A pump unit on vcp carries about 1/56 of a stage tail current, 2.2 uA at the typical lock point, so the integral pump takes 3 units (6.7 uA) on 20 pF. The proportional pump went from 3 to 14 units (31 uA), which gives a natural frequency of 1.4 MHz and a damping of 1.2, a closed-loop bandwidth near 3.9 MHz (the reference over 26), and a ripple pole from 11.2 kohm and C2 = 1 pF at 14 MHz, 3.6 times the bandwidth. The sizes are in `qsp_cp` with the figures that set them.

## Whole-loop run

The first whole-loop run at tt_1v80_27c (`signoff sim signoff/quasp.toml loop`, 14 proportional units) settled after its cycle slips with a slow pole near 290 ns, which fits a damping nearer 1.5 than 1.2 at this natural frequency. The proportional pump now takes 11 units (about 24 uA). That run's slips came from the preset release step (see the preset note), not from the loop.

## Later

These counts were set on the pump currents held at DC and on the ring's gains at typical alone. The fitted model now sets them from the charge the pumps deliver per cycle, at every corner and at 75 and 100 MHz (see the pump count note).
