# Loss-of-lock case never lost lock

## What we saw

The first `loss_of_lock` case held the ring 4% low by putting a fixed-frequency oscillator into the model's loop. The alternation never broke within 40 reference cycles. The feedback period went from 10.40 ns back to 10.05 ns within 10 cycles.

## Cause

The model's loop adds the proportional path to the oscillator's frequency (the gain kp on vbp's departure), so the pumps still pulled the ring back to the target around the held oscillator.

## Fix

The bench's hold sets the loop's proportional gain to zero along with the fixed oscillator, which is what a ring pulled out of its band does. In the `loss_of_lock` case at 100 MHz, `locked` then falls 16 reference cycles after the hold at 4% low, 28 at 2% high and 4 after one slip, the detector's 1.5 cycles included, and each gives the loss, `irq` and a new search.
