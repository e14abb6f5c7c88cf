# DSC: control edges that cut a pulse

## What we saw

The calibration sequencer changes `dsc_run` and `dsc_swap` on cal_clk, whose edge follows a ph0 edge by the divider's delay and a flop's clock-to-output. For triple k the generator's pulses sit (k-1) x 156 ps after ph0, so for some triples the control edge lands inside a T1 or T2 pulse. The first cut gated its generator directly with `dsc_run`, so such an edge shortened that pulse, and the loop bench had to place its control edges 0.8 ns after a ph0 edge to stay clear of them.

Our first fix took run and swap on the falling edge of pa. In the `sense` bench at ss_1v71_105c this failed: the mux holds pa high for about 66% of the cycle there, so pa fell while the T2 pulse was still open. The last cycle of the integration then carried a T1 pulse without its T2, A-B jumped by 31 mV just before the latch, and both decisions came out 0.

## Fix

Two static flops in the DSC take `dsc_run` and `dsc_swap` just after the rising edge of pc, which is the edge that closes the T2 pulse. The generator's gates and the offset DAC see only the retimed levels, so an integration always holds whole pulse pairs, 16 before the swap and 16 after, wherever the control edges land in the cycle. The retimed levels change a few gate delays after pc, well before the next pa edge.

The retiming shifts the end of the integration by up to one output period, so the sequencer must keep this window:

| Signal | Rule |
|---|---|
| `dsc_run`, `dsc_swap` | any time in the cycle; each is taken at the next rising edge of pc |
| `cmp_clk` | rises at least one output period plus 3 ns after `dsc_run` falls; the falling edge of cal_clk after e3 gives 10 ns at 800 MHz |
| `sel` | stays one-hot until `cmp_clk` rises, because the last pulse pair needs pa, pb and pc |
| `dsc_reset` | may rise with the next `sel` at e4, after `cmp` has been taken |

The 3 ns lets the comparator's preamplifier settle on the last pulse pair. The `sense` and `dsc` benches drive this sequence with the reset and the latch wait cut to 4 and 3 output cycles.
