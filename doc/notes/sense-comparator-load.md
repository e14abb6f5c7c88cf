# Sense: the comparator's load on the caps and its settling

## What we saw

- The first comparator's pair (20 by 1 um, preamplifier gain about 10) loaded each DSC cap with 161 to 165 fF in small signal, measured by injecting 0.2 uA into a comparator on two 0.5 pF MIM caps at tt_1v80_27c. That was a quarter of the charge on each node.
- Our first replacement ran the pair at 2.5 uA a side into 160 kOhm loads. In the `sense` bench at ss_1v71_105c both decisions came out 0 although A-B settled at +13 mV. A standalone deck at ss (one decision every 10 ns, input steps of 2 to 20 mV) showed the preamplifier still 4 mV short of a 4 mV step 5 ns after it, so the latch decided on an A-B that was several ns old.

## Fix

- The pair is 6 by 1 um near weak inversion, under cascodes whose gates sit at vdd. The cascodes keep the pair's drains still, so the gate-drain capacitance is not multiplied by the preamplifier gain, and they stop the latch's kickback before it reaches the caps. The input load is 33 fF at tt_1v80_27c and 36 fF at ff_1v89_m40c, where the MIM caps are smallest, so it stays under 5% of a 0.85 pF cap at every corner.
- The preamplifier runs 10 uA a side into 40 kOhm. Its gain is about 4.6 at ss_1v71_105c, and the same standalone deck decided every step of 2 mV and more correctly there, with the preamplifier settled before each latch.

## Offset, not met

A standalone deck with the kit's mismatch (inputs stepped by 0.5 mV around the DSC's common level, one decision a step, seeds 1 to 10) put the switching point between -4.25 and +6.75 mV at tt_1v80_27c and between -4.25 and +6.75 mV at ss_1v71_105c, sigma 3.6 and 3.9 mV. Three sigma is 1.1 ps at the typical gain and 1.6 ps at the slow one, against 1 ps. With the other devices' mismatch switched off, seed 8 kept 5.25 mV from the pair alone and 1.75 mV from the latch. Raising the preamplifier gain (5 uA a side into 80 kOhm) moved the latch's share but left seed 8 at 6.75 mV, so we kept the faster version. The pair's spread falls only with its area, and its area is what loads the caps: meeting both the 5% load and 1 ps needs a larger cap with proportionally more pump current, or a looser load budget.
