# Layout: the drawn DSC

The DSC is drawn by `layout/qsp_dsc.py` in rows of devices, each row with a channel of met1 tracks above it. Every source, drain and gate rises on its own met2 stub to its net's track, so the transistors are drawn with their terminals 0.5 um apart or more (`spaced_mos`). A net that spans rows is joined by its own met2 column, to the right of the rows, or to the left for the two generator pulses. The two 0.85 pF caps sit side by side on top, right above the columns of va and vb, with the bias caps beside them, and are fed on met3 and met4. Wide devices are drawn as fingers of at most 4.8 um, and the offset DAC's unit sources as fingers of whole units (three units in the reference diode, four in the larger groups), which LVS merges back.

The floorplan from the bottom:

| Row | Devices |
|---|---|
| 1 | retiming flops, their clocked devices grouped around the clock inverters |
| 2 | control buffers, then the generator as three equal slices (a phase's inverters and the gate that the phase starts) |
| 3, 4 | each pump between its up select and its down select, with its cap switches |
| 5 | offset DAC logic and switches, bias mirror, reset switches |
| 6, 7 | the DAC's reference diode and unit groups |
| 8 | the three xhigh_po resistors |

The 5 fF wire loads are gone from `cells/qsp_dsc.spice`. DRC is clean in the kit's KLayout deck and in Magic's full rules, LVS matches (230 devices and 18 ports), and the extraction holds 3.05 pF of wiring, all nets together.

## Retiming flops that never took the run

### What we saw

The first extracted DSC read A-B of -14.8 mV at both +5 and -5 ps in the `dsc` bench of `signoff/quasp_dsc.toml` (tt_1v80_27c). run_r stayed low after dsc_run rose. clock rose in about 0.5 ns and clock_n never fell below 0.95 V, so the master never opened.

### Cause

The clock inverters are minimum devices, sized for a schematic with no wire on clock and clock_n. The first floorplan put all the retiming nfets in one run and all the pfets in the next, with the control buffers (up to 4 um wide, which set the row's height) in the same row. clock and clock_n carried 26 to 30 fF of wiring.

### Fix

The clocked devices of both flops sit around the clock inverters, and the control buffers moved to the generator's row, so the row is 0.84 um high. clock carries about 17 fF and clock_n about 19 fF, and the flops take run and swap on the first pc edge at tt_1v80_27c, where clock_n falls to about 0.17 V.

### Not met at ss_1v71_105c

At ss_1v71_105c clock_n falls only to 0.44 V and the run flop never takes the run, so A-B stays near zero in both orders. We tried clock inverters of 1 by 2 um, the size of the other control inverters, in a debug deck of the extracted netlist at ss_1v71_105c. clock and clock_n then swung rail to rail, but the master still did not flip: in each 0.4 ns window run_m rose only to about 1.3 V through the 0.42 um pass gate and fell back through the hold devices when the window closed. Grouping the clocked devices around the clock inverters had stretched the flops' inner nets (run_m about 16 fF). The larger clock inverters did not make the flop work, so they were taken back out of the schematic and the layout. The flops need their inner nets and the clock nets short together, which means a compact flop drawn apart from this row's stub style.

## Runt pulses at the pump switches

### What we saw

With the selects in a row of their own, joined to the pumps through columns, up1_low fell only to 0.72 V and down1_high never rose above 0.37 V in a 156 ps pulse (tt_1v80_27c, debug deck on the extracted netlist).

### Cause

The up and down controls are driven by 2 by 4 um inverters and carried 42 to 69 fF of wiring.

### Fix

Each pump row holds the up select on one side of the pump and the down select on the other. The controls carry 12 to 20 fF, and the pulses reach the rails.

## Offset from the generator

### What we saw

After those fixes the `dsc` bench read A-B of +422 and +215 mV at +5 and -5 ps (tt_1v80_27c), so both orders read as T1 > T2. vb fell steadily through the whole integration while va stayed near its level, on both sides of the swap. Pulse widths on the extracted netlist, in a debug deck of the same stimulus at tt_1v80_27c:

| Layout | pulse1 at +5 ps | pulse2 at +5 ps | pulse1 at -5 ps | pulse2 at -5 ps |
|---|---|---|---|---|
| schematic | 192.1 ps | 187.6 ps | 186.9 ps | 192.8 ps |
| generator in slices, matched loads | 184.1 ps | 169.6 ps | 177.1 ps | 176.6 ps |
| pulses on left columns | 187.1 ps | 174.2 ps | 180.2 ps | 181.1 ps |

### Cause

The chopping swap removes the pumps' and caps' mismatch but not a difference between the pulse1 and pulse2 widths. The first generator row put the three phase inverters first and the three gates after them, so pb_n and pc_n had different lengths. In slices, the loads of each pair (pa and pb, pb_n and pc_n, pulse1_n and pulse2_n, pulse1 and pulse2) agree within 2 fF, and the two gates' devices extract identically, but pulse1 still ends 7 to 9 ps later after pb than pulse2 does after pc. Stage by stage the difference is all in the output buffer's fall: pulse1 falls while pulse2 rises on the same pb edge, and the two couple through the selects' open transmission gates. The drawn pulses rise in about 100 ps, and pa to pulse1 takes 160 ps against 71 ps in the schematic, so the two edges overlap for most of their length. At pc's edge the spare pulse, which is unloaded, rises in 39 ps and does not slow pulse2.

### Not fixed

Loading the spare output with 100 fF changed nothing. A faster pulse edge helps: with the pulses joining the pump rows on columns left of the block, their wiring fell from about 137 to 112 fF, and the generator's own offset from about 5.4 to 4.3 ps referred to T1-T2. Through the selects and pumps the offset is larger. The `dsc` bench on that layout read A-B of +240 and +89 mV at tt_1v80_27c (about 11 ps of offset) and +137 and +32 mV at ff_1v89_m40c (about 8 ps), so both orders read as T1 > T2. The fast nets then moved to the lowest tracks of their channels, which shortens the stubs that couple pulse1_n to pulse1 inside each buffer, and the offset fell to about 3 ps:

| Corner | A-B at +5 ps | A-B at -5 ps | Gain | Offset |
|---|---|---|---|---|
| tt_1v80_27c | +93.1 mV | -26.6 mV | 11.97 mV/ps | +2.8 ps |
| ss_1v71_105c | +0.57 mV | +0.57 mV | -0.115 mV/ps (run flop) | |
| ff_1v89_m40c | +39.7 mV | -67.0 mV | 10.67 mV/ps | -1.3 ps |

These are the `dsc` bench of `signoff run signoff/quasp_dsc.toml -j 1` on the extracted DSC and comparator. Against the schematic's 0.1 ps the offset is still far too large for the sensing budget, though both orders now read right at tt_1v80_27c and ff_1v89_m40c.

The generator needs pulse edges near the schematic's, which this style of drawing, with every terminal on its own stub and long tracks, does not give. A compact generator, with the gates' devices sharing diffusion and the buffers driving the selects over short wires, is the next attempt.

## Later attempts, not kept

Four more layouts were drawn and checked, each with DRC clean in both decks and LVS matched. None held the gain row at all three corners, so the layout and schematic above stay in the product and these are recorded here. Figures are A-B at +5 and -5 ps from the `dsc` bench of `signoff/quasp_dsc.toml` on the extracted DSC and comparator.

| Attempt | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c | Area |
|---|---|---|---|---|
| A: compact retiming flops (one n and one p strip each), pulse buffers 48 by 96 um | +54.1 / -52.1 mV | +199.0 / -9.8 mV | -17.5 / -115.4 mV, wrong sign | 61,563 um2 |
| B: as A, with a sync flop before each flop and output drivers after it | +1.7 / -107.7 mV | +208.6 / -7.1 mV | -44.9 / -136.3 mV, wrong sign | 67,726 um2 |
| C: as B, with the enable latched while pc is high, so that a control change blanks a whole pulse pair | +15.5 / -89.4 mV | +210.2 / -3.8 mV | +62.1 / -27.9 mV | 72,822 um2 |
| D: as C, with a stronger latch input and one stage less after it | +43.6 / -61.0 mV | +205.8 / -7.9 mV | -9.6 / -98.5 mV, wrong sign | 72,822 um2 |

- The compact flops take the run at ss_1v71_105c, where the stub-style flops never did, and the wider pulse buffers end the runt pulses that the slow corner gave (pulse1 peaked at 1.51 V with the 16 by 32 um buffers).
- At ff_1v89_m40c the integration itself has the right sign, but the steps at the swap and at the stop are nearly equal in both orders and larger than the signal. The retimed controls have about 0.74 ns from the capture edge, 0.2 ns after pc, to the next pa, and the flop, its drivers and about 150 fF of swap wiring took about 0.9 ns, so the first pair after a change lost its first pulse.
- C read the right sign at every corner only because the stop stepped A-B by +71 mV in both orders at ff_1v89_m40c, so it is not counted as a fix. In D the start and stop steps are gone at tt_1v80_27c and ff_1v89_m40c, and a steady error of -1.1 to -2.8 mV a pair against 1.7 mV of signal keeps its sign across the swap at ff_1v89_m40c. An error that the chopping keeps comes from the pulse widths or from T1 always coming first in the period, not from the pumps' or caps' mismatch.
- On the schematic every attempt kept the `dsc` bench's rows of `signoff/quasp.toml` at tt_1v80_27c (D: 10.76 mV/ps, offset -0.74 ps, steps 0.223 and 0.296 ps). In D's schematic the controls arrive while the enable latch is still open, so nothing is blanked there. A blanking that depends on the drawn wire's delay is not a design, which is a second reason D was not kept.

The control path has to fit in the idle part of the cycle at every corner, and the flop's own delay (0.40 to 0.49 ns) uses most of it. The next attempt takes the control changes out of the race by design: the sequencer changes run and swap only at a pulse pair's start through a second, explicit stage clocked from pa, and the generator and its pulse buffers are drawn compactly with the selects beside them.
