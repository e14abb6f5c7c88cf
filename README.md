# Quasp

Quasp is an eight-phase 800 MHz clock generator for the PHY of a wide stacked-memory interface, on SKY130 at 1.8 V ±5% from -40 to 105 °C. A self-biased ring PLL multiplies a 75 to 100 MHz reference by 8. Eight variable-delay buffers carry the ring's eight phases, 45° apart, to the PHY. One shared delay-sensing circuit (DSC) compares neighbouring phase spacings so that the buffers can be trimmed in the background, and the same circuit read out without trimming serves as a self-test of the spacing after packaging.

```
ref -> PFD -> pumps -> bias generator -> 4-stage ring -> 8 phase buffers -> ph[7:0]
       (reset while  | C1 on vctrl  | C2 on vbp   band[2:0]   trim 8 x 4 bit
        preset)
fb  <- /2 static <- /2 static <- /2 TSPC <- ph0
cal_clk <- /2 static <- fb
ph[7:0] -> mux (3 of 8) -> up/down generator -> two pumps, two caps -> comparator -> cmp
```

The circuits are hand-written SPICE subcircuits in `cells/`, one leaf cell per file, with the parents `qsp_ring`, `qsp_divider` and `qsp_pll` built only from leaves. The control logic is synthesisable SystemVerilog in `rtl/`, with its registers in `doc/registers.md`. The sampled loop model is the Python package `quasp.model`, benches are in `benches/`, the measurement code in `quasp/`, and the design notes in `doc/notes/`. `doc/design_review.rst` lists every review finding with the test that covers it.

## Ports

The analog macro `qsp_pll` and the logic `qsp_ctrl` meet at these signals. Buses are little-endian, bit 0 first.

| Signal | Width | From | Meaning |
|---|---|---|---|
| ref | 1 | pad | 75 to 100 MHz reference |
| ph0 to ph7 | 8 | `qsp_pll` | the eight phases, 45 degrees apart, to the PHY |
| fb | 1 | `qsp_pll` | ph0 divided by 8, to the detector |
| cal_clk | 1 | `qsp_pll` | fb divided by 2, the logic's calibration clock |
| preset | 1 | `qsp_ctrl` | holds vctrl at the window centre and the detector in reset |
| band | 3 | `qsp_ctrl` | ring band |
| trim0 to trim7 | 8 x 4 | `qsp_ctrl` | phase buffer trims, code 8 at reset |
| sel | 8 | `qsp_ctrl` | one-hot, the middle phase of the sensed triple |
| dsc_reset, dsc_run, dsc_swap | 3 | `qsp_ctrl` | DSC reset, integration window and chopping swap |
| cmp_clk | 1 | `qsp_ctrl` | comparator latch |
| dsc_offset | 8 | `qsp_ctrl` | sign and magnitude offset code of the DSC |
| cmp | 1 | `qsp_pll` | the comparator's decision |

`qsp_ctrl` also has the APB3 port, `rst_n`, `ref_clk` and the status outputs `locked`, `cal_done`, `cal_fail`, `test_fail` and `irq`.



## Results

All figures below come from one `.ci/run` on a clean clone of commit 6eb2e8e (`signoff run` of every configuration in `signoff/`, each bench at each corner), unless a table says otherwise. They are schematic simulations (transistors with junction areas and estimated wire loads) unless marked model, where the sampled loop model is fitted from schematic block benches in the same run, or extracted, where a drawn block's netlist comes from its layout (capacitance only). In that run the drawn comparator's extracted netlist stood in the `sense`, `dsc`, `loop` and `spacing` benches, and the DSC was its schematic without estimated wire loads.

### Oscillator, at -40 / 105 C (`vco`)

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Lowest frequency, slowest band (at most 600 MHz) | 190 / 390 MHz | 71 / 240 MHz | 374 / 573 MHz |
| Highest frequency, fastest band (at least 800 MHz) | 1690 / 1720 MHz | 1062 / 1263 MHz | 2479 / 2264 MHz |
| Smallest band overlap (at least 5%) | 218 / 74% | 405 / 99% | 139 / 55% |

### Loop, model, at 75 / 100 MHz (`model`)

The linear loop takes each pump side's charge per unit error at lock, over errors of 25 and 50 ps, where both detector outputs run about the reset pulse and the pumps deliver about their held current. The rows at lock take the worse of the loops with each pump's charge across ±25 and across ±50 ps.

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Reference over bandwidth (15 to 50) | 25.1 / 25.7 | 24.8 / 26.1 | 25.0 / 25.8 |
| Peaking (at most 1.5 dB) | 0.63 / 0.63 dB | 0.53 / 0.53 dB | 0.81 / 0.79 dB |
| Reference over bandwidth at lock, the lower (15 to 50) | 24.0 / 24.6 | 24.0 / 24.8 | 23.7 / 24.0 |
| Peaking at lock, the higher (at most 1.5 dB) | 0.64 / 0.64 dB | 0.53 / 0.54 dB | 0.81 / 0.80 dB |
| Lock time, band search included (at most 10 us) | 4.6 / 3.5 us | 4.6 / 3.5 us | 5.5 / 3.8 us |
| Slips on the -40 to 105 C ramp (none) | 0 / 0 | 0 / 0 | 0 / 0 |
| Least headroom on the ramp (at least 0 mV) | 662 / 654 mV | 585 / 546 mV | 702 / 726 mV |

The ramp locks at -40 C in the band that the search keeps there and heats to 105 C and back, with the ring's gain on vbp, the loop resistance, C2 and the pump currents taken at that band's lock points at -40 and 105 C and interpolated in temperature. The pumps deliver the charge that the detector run measured for each pulse width, from 25 ps to 4 ns.

At -40 C the same bench holds the loop at slow process (1.71 and 1.89 V) and at typical process (1.71 V), where the search keeps the upper bands with the lock point near or below the preset:

| Row at -40 C (limit), 75 / 100 MHz | ss, 1.71 V | ss, 1.89 V | tt, 1.71 V |
|---|---|---|---|
| Reference over bandwidth (15 to 50) | 21.1 / 23.2 | 22.7 / 24.0 | 21.9 / 22.5 |
| Peaking (at most 1.5 dB) | 0.45 / 0.55 dB | 0.57 / 0.62 dB | 0.60 / 0.60 dB |
| Reference over bandwidth at lock, the lower (15 to 50) | 20.9 / 22.6 | 20.9 / 22.1 | 20.5 / 20.9 |
| Peaking at lock, the higher (at most 1.5 dB) | 0.46 / 0.55 dB | 0.58 / 0.63 dB | 0.61 / 0.61 dB |
| Lock time (at most 10 us) | 4.6 / 4.2 us | 4.9 / 3.5 us | 4.6 / 3.5 us |
| Slips on the ramp to 105 C and back (none) | 0 / 0 | 0 / 0 | 0 / 0 |

The figures of both tables come from `signoff sim signoff/quasp.toml model --corner CORNER --at temp=T --at vdd=V --at fref_mhz=F`, one run per point, on the cells of this commit before the preset was scaled with C1 (the preset's ratio, which the model takes, is unchanged). At ss, -40 C with 75 MHz the ramp prints -133 mV (1.71 V) and -77 mV (1.89 V) of headroom against the pumps' window measured at -40 C alone, where the integral pump's down current falls 5.3% below its up current above 0.79 V. No slip follows, and the point stands in `signoff/pending` as `control_window`. The same bench at every crossing of supply and temperature with typical, slow and fast transistors, at 75 and 100 MHz, gives the reference over the bandwidth at lock of 20.5 to 28.8 and peaking at lock of at most 0.81 dB, with lock within 7.3 us and no slip (`doc/notes/loop-bandwidth-at-lock.md`, model bench, outside CI).

### Loop on transistors, 100 MHz (`loop`)

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Settling run: worst phase error, last 32 cycles (at most 100 ps) | 0.9 ps | 2.0 ps | 2.5 ps |
| Settling run: frequency error, last 32 cycles (at most 100 ppm) | -4.4 ppm | 6.4 ppm | -1.1 ppm |
| Model against the settling run, first 64 cycles (at most 20%) | 2.9% | 6.4% | 3.4% |
| In-lock run: 8 ph0 and 1 fb edge per reference edge, 16 cycles | right | right | right |
| In-lock run: 150 ps reference steps of each sign corrected | right | right | right |
| In-lock run: decisions on (0, 1, 2) and (1, 2, 3) | -15.0 ps said 0, +17.9 ps said 1 | -20.7 ps said 0, +22.5 ps said 1 | -13.1 ps said 0, +16.7 ps said 1 |
| Power in lock, calibration running, loads on (at most 16 mW at typical) | 11.5 mW | 10.2 mW | 13.0 mW |
| Reference spur from the control ripple (at most -35 dBc, estimate) | -54.8 dBc | -73.7 dBc | -71.3 dBc |

The settling run starts 1.2 to 1.5 ns from lock in the band that the model's search keeps (3, 5 and 1) and runs the transistor detector, pumps, bias generator, filter and preset with a behavioural oscillator and dividers fitted in the same run. The in-lock run is the whole transistor deck `qsp_pll`. A step is corrected when the phase error shrinks after it and vctrl and vbp, each averaged over whole reference cycles, move the way that slows the ring for a later reference. The figures come from `signoff sim signoff/quasp.toml loop --corner CORNER` on the cells of this commit, one run per corner.

### Sensing path (`sense`, `dsc`, `taps`)

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Right sign at +5 and -5 ps with mismatch, extracted comparator (every sample) | 10 of 10; offsets -4.0 to +2.3 ps | 9 of 10, failing: sample 7 decides +5 ps as T1 < T2 (A-B +1.43 / -71.8 mV); offsets -5.42 to +2.93 ps | 10 of 10; offsets -3.2 to +1.4 ps |
| Sign without mismatch (right) | right | right | right |
| DSC gain (at least 6 mV/ps) | 9.42 mV/ps | 7.40 mV/ps | 12.66 mV/ps |
| Offset DAC monotonic, step at zero (at most 0.3 ps) | yes, 0.00 ps | yes, 0.00 ps | yes, 0.00 ps |
| Offset DAC step at 800 MHz, up and down (0.22 to 0.34 ps) | 0.252 / 0.252 ps | 0.229 / 0.229 ps | 0.275 / 0.275 ps |
| Tap edge move, selected against idle, phases from the ring at the lock point (at most 0.3 ps) | 0.032 ps | 0.018 ps | 0.058 ps |

The slow cell of the mismatch row is from `signoff sim signoff/quasp.toml sense --corner ss_1v71_105c --samples 10` on the present cells, with the latch eight cycles after the stop, where the sequencer reads it. At typical and fast every sample decided right in the CI run of 764a294, which latched there too, and the offsets in those cells are from the run of 6eb2e8e, whose bench latched one cycle after the stop, before the retimed run had ended. The multiplexer's output chains set most of the slow corner's spread (`doc/notes/sense-mux-output-chains.md`).

The bench behind the tap row runs the ring with its bias generator and its eight loaded buffers at the corner's own lock point, so each phase lands where the ring puts it (within 0.04 ps of its slot, without mismatch). A selected tap moves ph2's edges by 0.06 ps at most, and the figure is read to about 0.01 ps (`doc/notes/ring-driven-buffer-benches.md`, `doc/notes/bench-time-taps.md`).

### Blocks (`frontend`, `trimstep`)

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| PFD reset pulse (150 to 250 ps) | 203 ps | 236 ps; 232 ps at -40 C | 172 ps |
| PFD widths follow the phase within 10% | yes | yes | yes |
| Integral pump mismatch over its window (at most 5%) | 1.8% | 1.5% | 3.2% |
| Preset settling (at most 80 ns) | 43 ns | 58 ns | 31 ns |
| Trim step at the lock point (2 to 3 ps) | 3.27 ps, not met | 3.85 ps, not met | 2.75 ps |
| Trim DNL at the lock point (at most 0.5 LSB) | 0.43 LSB | 0.42 LSB | 0.42 LSB |
| Edge move with 300 ps bit skew, reset code to the one below and back (at most 2.7 ps) | 1.26 ps | 2.04 ps | 0.95 ps |

The trim bench drives the eight buffers from the ring with its bias generator at the corner's own lock point (band 3, 5 and 1), each buffer on its product load. From the reset code 8 a buffer reaches 30.9, 36.3 and 26.0 ps later at code 0 and 18.2, 21.5 and 15.3 ps earlier at code 15 (`doc/notes/trimstep-lock-point.md`).

### Logic (`logic`)

The cocotb bench around the model ran its eleven cases with no failed check, and the Icarus reset test left no output unknown. All three planted faults were caught: the halved proportional mirror fails `loop_peaking`, the swapped generator outputs fail `dsc_sign`, and the calibration step to buffer k+1 fails `logic_bench`.

### Drawn comparator and DSC (`signoff/quasp_comparator.toml`, `signoff/quasp_dsc.toml`)

The comparator and the DSC are drawn by the `klayout.db` scripts `layout/qsp_comparator.py` and `layout/qsp_dsc.py` (`make layout` writes the GDS to `build/gds/`, which is never committed). Each has a configuration of kind analog of its own, with DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and Netgen, and a capacitance-only extraction that its bench simulates. The DSC's bench feeds it through the multiplexer's schematic at 800 MHz, as qsp_pll wires it, with the `sense` bench's phases and controls: each phase of the triple comes through two small inverters (1/2 and 2/4 um) onto 20 fF of route, and the phases outside the triple are held still. The comparator's figures below are from `signoff run signoff/quasp_comparator.toml` on this layout, on its extracted netlist, with ten mismatch samples at each corner; the DSC's are from `signoff sim` runs of its benches (`dsc` and `ring`) on the present layout. The DSC's rows stand open in `signoff/pending`, since signoff holds a row open while a cell of its bench, here qsp_mux, has no layout.

| Row (limit) | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| Comparator offset with mismatch, worst of ten samples (at most 5 mV) | 4.39 mV | 4.73 mV | 4.11 mV |
| Drawn DSC gain behind the multiplexer, with the right sign in both orders (at least 2.5 mV/ps) | 7.63 mV/ps | 9.63 mV/ps | 8.94 mV/ps |
| Drawn comparator's decisions for +5 and -5 ps behind the multiplexer (both right) | right | right | right |
| Drawn comparator's decisions for about +4 and -4 ps, fed by the ring's buffers, controls at five arrivals across the period (all right) | right | right | right |

- Both layouts have no DRC error in either deck, and both match their schematics (the comparator 36 devices; the DSC 268 devices in Netgen's count after parallel fingers are merged, and 18 ports). The comparator is 3,710 um2 with 366 fF of wiring, and the DSC 45,965 um2.
- The comparator is drawn mirrored about its centre devices, since about 1 mV of offset follows each femtofarad of imbalance on its preamplifier outputs (`doc/notes/layout-comparator-symmetry.md`). Its offset without mismatch is +0.39 mV.
- The `ring` bench of the same configuration feeds the path as qsp_pll does: the ring, its bias and all eight phase buffers at the corner's lock point, each phase on its PHY load and TSPC stage, into the multiplexer's schematic, the drawn DSC and comparator. The controls come from cal_clk, which the divider takes from ph0 through logic whose delays the flow sets, so each row runs them at five arrivals 0.25 ns apart, 0.20 to 1.20 ns after a ph0 rise, one run each, with the sequencer's cycle counts and the reset cut to two periods. A load of 2.5 to 4.2 fF added to ph1 sets T1 - T2 of about 4 ps either way, measured at the phase nodes. The figures of the four points that CI holds (`signoff sim signoff/quasp_dsc.toml ring --corner CORNER`, extracted DSC and comparator):

| Process | Supply | Temperature | Lock band, vctrl | T1 - T2 | A-B, five arrivals | Decisions | Gain | Offset, five arrivals |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 3, 0.8019 V | +4.17 / -4.12 ps | +28.3 to +35.9 / -47.7 to -55.3 mV | all right | 10.09 to 10.18 mV/ps | -1.36 to -0.61 ps |
| ss | 1.71 V | 105 C | 5, 0.7428 V | +4.08 / -4.10 ps | +82.6 to +91.8 / -14.7 to -25.6 mV | all right | 13.02 to 13.23 mV/ps | +2.17 to +2.97 ps |
| ss | 1.71 V | -40 C | 7, 0.6604 V | +3.99 to +4.00 / -4.02 to -4.03 ps | +72.6 to +87.7 / -9.7 to -26.5 mV | all right | 12.15 to 12.37 mV/ps | +1.87 to +3.22 ps |
| ff | 1.89 V | -40 C | 1, 0.8674 V | +4.19 to +4.20 / -4.21 to -4.22 ps | +19.6 to +19.7 / -74.2 to -74.3 mV | all right | 11.17 to 11.18 mV/ps | -2.44 to -2.42 ps |

At the other nine crossings the bench ran at two arrivals, 0.45 and 1.20 ns, outside CI (`signoff sim signoff/quasp_dsc.toml ring --corner CORNER --at temp=T --at vdd=V --at arrival_ps=450,1200`), and every decision was right:

| Process | Supply | Temperature | Lock band, vctrl | T1 - T2 | A-B, arrival 0.45 ns | A-B, arrival 1.20 ns | Decisions | Offset |
|---|---|---|---|---|---|---|---|---|
| tt | 1.71 V | -40 C | 6, 0.7606 V | +4.03 / -4.08 ps | +46.9 / -39.7 mV | +47.8 / -39.2 mV | right | +0.36, +0.42 ps |
| tt | 1.71 V | 105 C | 3, 0.7813 V | +4.05 / -4.11 ps | +49.4 / -31.9 mV | +49.3 / -32.0 mV | right | +0.91, +0.89 ps |
| tt | 1.89 V | -40 C | 3, 0.8402 V | +4.06 / -4.08 ps | +29.3 / -58.6 mV | +29.5 / -58.5 mV | right | -1.35, -1.33 ps |
| tt | 1.89 V | 105 C | 2, 0.8984 V | +4.18 / -4.16 ps | +38.5 / -42.2 mV | +38.6 / -42.2 mV | right | -0.21, -0.20 ps |
| ss | 1.89 V | -40 C | 6, 0.8212 V | +4.03 / -4.09 ps | +35.8 / -46.5 mV | +36.2 / -46.4 mV | right | -0.50, -0.47 ps |
| ss | 1.89 V | 105 C | 4, 0.8887 V | +4.12 / -4.18 ps | +47.7 / -32.0 mV | +47.7 / -32.0 mV | right | +0.85, +0.86 ps |
| ff | 1.71 V | -40 C | 2, 0.7379 V | +4.09 / -4.11 ps | +29.8 / -62.9 mV | +30.0 / -62.9 mV | right | -1.45, -1.44 ps |
| ff | 1.71 V | 105 C | 1, 0.7869 V | +4.19 / -4.25 ps | +41.7 / -43.5 mV | +41.8 / -43.4 mV | right | -0.06, -0.05 ps |
| ff | 1.89 V | 105 C | 0, 0.8478 V | +4.30 / -4.34 ps | +33.6 / -56.6 mV | +33.8 / -56.4 mV | right | -1.08, -1.06 ps |

- Each control passes an early latch, open while pc is high from two gates after pc_late's rise, then the master and slave of a flop on pc's rise, and the generator's enables take the slave's node through one inverter each. So the run starts and stops between whole pulse pairs wherever its edge arrives, and a control edge that lands as the early latch closes has the rest of a half period to settle before the master takes it. The offset that is left, about +2.5 ps at ss and -2.4 ps at ff, is the pulse pairs' own in both halves of the run; it leaves about 1 ps of margin at 4 ps (`doc/notes/layout-dsc.md`). With the kit's mismatch in the multiplexer, DSC and comparator and the ring kept nominal (`make dsc-ring-mismatch CORNER=ss_1v71_105c`, ten samples, T1 - T2 of 4.71 to 4.96 ps either way), the path fails at ss_1v71_105c: samples 6 and 10 decide -4.86 and -4.96 ps as T1 > T2 (A-B +15.0 and +4.5 mV), and the offsets run from -3.56 to +6.01 ps. Sample 9's -5.01 ps run stopped at the bench's 5 ps check, and tt_1v80_27c and ff_1v89_m40c were not run (`dsc_ring_mismatch` in `signoff/pending`). The DSC's own bench, whose phases come through two small inverters onto 20 fF with the phases outside the triple held still, gives the gains of the table above.
- The `sense`, `dsc`, `loop` and `spacing` benches simulate the drawn comparator's extracted netlist, and the DSC's schematic. The drawn comparator takes about twice as long as its schematic to decide (1.62 ns at worst, from 1 to 0 at ss_1v71_105c), so the benches read `cmp` 4 ns after the latch clock, well before the product's 20 ns (`doc/notes/layout-comparator-timing.md`, `doc/notes/drawn-vs-schematic.md`).
- The planted fault drops the via between the comparator's tail device and its track, and LVS fails on it.

`doc/plots/layout_qsp_comparator.png` and `doc/plots/layout_qsp_dsc.png` show the two layouts (`make layout-plots`).

### Spacing (`spacing`)

The `spacing` bench runs ten mismatch samples at tt_1v80_27c. Each sample picks the band by the model's band search on its own ring runs, lands the ring within 0.2% of 800 MHz, simulates the ring with its bias and its eight loaded buffers at every trim code, runs the multiplexer paths, two whole DSC decisions and two whole offset DAC runs, and feeds the measured phase map, trim tables and per-triple offsets to the model's calibration rounds (`benches/spacing.py`, schematic with the extracted comparator, then the model). The simulators took 229 to 261 CPU s a sample in the CI run (`doc/notes/spacing-bench-runtime.md`).

| Figure (limit) | Ten samples |
|---|---|
| Worst adjacent spacing error before trim | 31.7 to 112.0 ps |
| Worst adjacent spacing error after trim, dither included (at most 12 ps) | 15.2 to 81.3 ps, not met |
| The same with +3 or -3 ps of shared offset injected (at most 12 ps, no trim at an end stop) | 14.2 to 81.3 ps, trims at an end stop, not met |
| Least distance of a trim from its end stops | 0 in every sample |
| Worst triple's offset, multiplexer paths and DSC together | 1.8 to 6.6 ps |
| Offset DAC step over a whole decision | 0.241 to 0.271 ps |
| Self-test's worst disagreement with the map, +12 and -12 ps neighbours alone (at most one step) | 4.0 to 8.8 steps, and test_fail set |

The first-cut phase buffer's delay spreads by tens of picoseconds against a trim of about +24 to +37 and -15 to -21 ps around code 8, so every sample runs trims into their end stops and sets `cal_fail` (`doc/notes/spacing-first-cut-buffer.md`). The self-test's limit register counts steps of the largest step that the `dsc` bench measured (33 for 600 to 800 MHz, 43 written for 800 MHz), so it fails a part at 12 ps whose own step is smaller, and the per-triple path errors move its reading by several steps (`doc/notes/spacing-self-test-limit.md`).

The jitter and flow rows have no bench yet. They and the rows not met are listed in `signoff/pending`, which CI prints.

### Whole transistor loop from preset (`make loop-full`)

The whole transistor deck at tt_1v80_27c, started in preset in band 3 with a reference error of 1149 ps and left to acquire for 1.4 us, ended with a worst phase error of 36.8 ps and a frequency error of -33.9 ppm over its last 32 reference cycles, still settling, at vctrl 0.801 V and 7.97 mW without the sensing path running (schematic, 30.9 CPU minutes, `make loop-full` on commit 769bdce, whose cells are those of 64bb4e0; not rerun on the multiplexer and DSC of c78a614, nor on the 8 proportional units, 40 pF C1 and doubled preset that followed).

### Plots

`doc/plots/tuning_curves.png` shows the eight bands at tt_1v80_27c at -40 and 105 C, six points a band (`benches/vco.py --curve-points 6`, schematic). `doc/plots/lock_transient.png` shows the `loop` bench's settling run at tt_1v80_27c against the model, with vctrl and vbp (`python3 benches/loop.py --settling-only`, schematic front end with the fitted stand-in for ring and dividers).

## Running it

The project needs ngspice 45, Icarus Verilog, Python 3.11 with the packages in `requirements.txt`, the sky130A kit under `$PDK_ROOT`, KLayout's Python module (in `$PYTHON_EXE`), Magic and Netgen, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the tests, which are the unit tests and `signoff run` of every configuration in `signoff/` over every corner, after `make layout` has drawn the GDS:

```
make setup && make test
```

`.ci/run` does the same from a clean clone and prints `signoff/pending` first. One bench at one corner is `make vco CORNER=ss_1v71_105c` (also `loop`, `sense`, `model`, `dsc`, `dsc_sign`, `frontend`, `trimstep`, `taps`, `logic`, `spacing`). `make spacing` runs the ten spacing samples. `make comparator`, `make dsc-drawn` and `make dsc-ring` run the drawn blocks' benches on their extracted netlists, and `make dsc-ring-mismatch CORNER=ss_1v71_105c` runs the ring bench's ten mismatch samples of the sensing circuit, about 16 CPU minutes each, outside CI. `make loop-full` runs the whole transistor loop from preset at typical, about half an hour of one core, outside CI. `make crossings` runs the shortest benches at the crossings of process, supply and temperature, outside CI. `make plots` redraws the plots in `doc/plots/` from runs.

The committed decks in `benches/` (`trimstep.spice`, `taps.spice`, `dsc_sign.spice`) are plain ngspice decks. Each includes the corner's models and the leaf cells as `../build/header.spice` and `../build/cells.spice`, which `make decks CORNER=ss_1v71_105c` writes together with the benches' start-up file, so that `cd benches && ngspice taps.spice` runs a deck by hand. The header sets vdd, and the deck's own parameters start at typical values (the lock point at tt_1v80_27c for the ring decks). Its bench script sets them for the corner through `quasp/spice.py`'s `bench_deck` and runs the deck in the run folder.
