# Starting the whole transistor loop in lock

The in-lock run (`benches/inlock.py`) starts the whole transistor deck at the settling run's vctrl and vbp. A start run of 25 ns feeds fb back to ref through the bench driver, so the detector sees the loop in lock while the dividers' phase is found. The main run then places a reference edge on each of the start run's fb edges and continues at the reference period.

## The two runs started apart

### What we saw

The first main run at tt_1v80_27c began with fb high, where the start run had begun with fb low. Its first fb edge came 5 ns later than in the start run, the detector's down latch was set at the operating point, and the proportional pump raised vbp by 0.15 V in the first 2 ns.

### Cause

The static dividers' latches and the TSPC stages are bistable or dynamic once the ring is frozen, and the detector's latch outputs are dynamic between edges. The operating point chose their state from the deck around them, and the two decks differ in how ref is driven.

### Fix

The start state is an initial condition on both runs, not a nodeset: every divider with fb, cal_clk and the other outputs low, the TSPC stages' n3 high, and the detector's qbu and qbd high. The first fb edge then comes at the same time in both runs (0.43 ns at tt), and the reference gets an edge there too. The count is taken over the reference cycles that lie wholly inside the run.

## Singular matrix at ff and -40 C

### What we saw

With the ring's initial condition and nodesets on the held nodes, the operating point at ff_1v89_m40c failed in Newton, dynamic and true gmin stepping, and printed "singular matrix" during the source stepping that then converged. Nodesets taken from a converged answer of the same deck did not help, nor did a larger gmin (1e-11).

### Cause

At ff and -40 C the leakage of an off device is so small that the nodes which only off devices hold (the multiplexer's tap mid nodes, the TSPC's dynamic nodes) have practically no entry in the matrix. It is singular at the answer itself, not only on the way there.

### Fix

The whole-loop decks add a shunt of 1 Tohm from every node to ground (`gshunt=1e-12`), which draws at most 2 pA at 1.89 V. The operating point at ff then converges in dynamic gmin stepping with no singular matrix, and the error rule that fails a run on one stays. The nodesets stay for the state they give: vbn near its lock value, the detector's reset nodes and the comparator's hold latch. The multiplexer has keepers on its buses since it was rebuilt, so it has no held node left.

## The whole ring runs off the stand-in's frequency

### What we saw

With the ring's gate-switched segments, the in-lock run at ss_1v71_105c gave `correction_right` = 0. The phase error was already -153 ps at the reference edge before the first step, and after the early step it grew from -16 to -115 ps in five cycles, so the loop's pull towards lock hid the step's correction.

### Cause

The settling run's vctrl and vbp set the stand-in to the target, but the whole ring carries the multiplexer taps and the dividers on its phases, where the fit's ring deck has a lumped load. At the same biases it ran 2150 ppm fast at ss_1v71_105c and 1220 ppm fast at tt_1v80_27c (start runs, schematic).

### Fix

Two start runs. The first measures the ring's frequency from its ph0 edges after 10 ns, and the second starts from vctrl, vbp and vbn moved onto the target along the fit's tracked gain. The second start ran 75 ppm fast at ss_1v71_105c and 189 ppm slow at tt_1v80_27c, the error before the first step fell to -88 and -71 ps, and both corrections came out right (`python3 benches/inlock.py FIT --vctrl V --vbp V` with the fit and the settling run's end point of the `loop` bench at each corner). The extra start run cost 1.5 to 3.4 CPU minutes a corner, so it was later dropped: the main run now starts from the moved biases and takes its fb and cal_clk edges from the first start run, stretched to the target frequency (`quasp.inlock.at_target`, see the note on the loop bench's run time).

## Node names the decks rely on

| Block | Nodes | Use |
|---|---|---|
| `qsp_ring` in `qsp_pll` | r0p to r3n, vctrl, vbp, vbn | initial condition, nodeset on vbn |
| `qsp_pfd` | qbu, qbd; yu, yd, rstb, rst | initial condition; nodesets |
| `qsp_tspc_div2` (divider and seven dummies) | n3 | initial condition |
| `qsp_div2` (xd200, xfb, xcal) | m1, m2, s1, s2 | initial condition |
| `qsp_comparator` | hold, hold_n | nodesets |

## Results

Each run started at the lock point of the loop fit written by the `model` bench at that corner (`python3 benches/inlock.py FIT`, schematic), with 150 ps reference steps of each sign at the 8th and 14th reference edges.

| Figure | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| count_right (whole cycles) | 1 (19) | 1 (19) | 1 (19) |
| correction_right | 1 | 1 | 0 |
| error 1 and 6 cycles after the late step | -141.8, -25.3 ps | -183.7, -42.7 ps | -242.4, -310.3 ps |
| error 1 and 6 cycles after the early step | +284.7, +93.0 ps | +258.3, -20.8 ps | -18.9, -44.0 ps |
| T1 - T2 on (0, 1, 2), decision | -15.9 ps, 0 | -23.0 ps, 0 | -7.6 ps, 0 |
| T1 - T2 on (1, 2, 3), decision | +16.8 ps, 1 | +23.2 ps, 1 | +18.5 ps, 1 |
| sense_right | 1 | 1 | 1 |
| power_mw | 11.15 | 9.94 | 12.50 |
| spur_dbc (estimate) | -55.6 | -58.7 | -77.7 |
| CPU minutes | 9.8 | 9.8 | 34.9 |

The tt_1v80_27c run started at the settling run's final vctrl and vbp (0.7914 and 0.7922 V).
