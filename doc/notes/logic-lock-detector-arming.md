# Lock detector counted samples from before the release

## What we saw

In the first `logic` bench run, case `startup_100mhz`, `locked` rose before the model's detector had locked on the same cal_clk. The model's detector starts with the first ref_clk falling edge after the preset is released, and 128 alternations need 129 samples.

## Cause

The detector cleared its run while `preset` was high and compared from the first rising edge after the release. The two flops behind the falling-edge sample still held samples taken during the preset, when cal_clk runs at the band's free frequency, so the first two compares used them. Whenever those samples happened to alternate, `locked` came up to two cycles early.

## Fix

`qsp_lock_detect` delays its enable by two cycles, so the first compare uses the samples of the first and second falling edges after the release. `locked` now rises exactly 1.5 reference cycles after the sample on which the model's detector locks, and falls 1.5 cycles after the sample that breaks the alternation. The bench checks both edges to the femtosecond at 75 and 100 MHz.
