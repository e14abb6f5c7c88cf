# Layout: the drawn DSC

The DSC is drawn by `layout/qsp_dsc.py` in rows of devices, each row with a channel of met1 tracks above it. Every source, drain and gate rises on its own met2 stub to its net's track, so the transistors are drawn with their terminals 0.5 um apart or more (`spaced_mos`). A net that spans rows is joined by its own met2 column, to the right of the rows, or to the left for the two generator pulses. The two 0.85 pF caps sit side by side on top, right above the columns of va and vb, with the bias caps beside them, and are fed on met3 and met4. Wide devices are drawn as fingers of at most 4.8 um, and the offset DAC's unit sources as fingers of whole units (three units in the reference diode, four in the larger groups), which LVS merges back.

The floorplan from the bottom:

| Row | Devices |
|---|---|
| 1 | retiming latches, their clocked devices grouped around the clock inverters |
| 2 | control buffers, then the generator as three equal slices (a phase's inverters and the gate that the phase starts) |
| 3, 4 | each pump between its up select and its down select, with its cap switches |
| 5 | offset DAC logic and switches, bias mirror, reset switches |
| 6, 7 | the DAC's reference diode and unit groups |
| 8 | the three xhigh_po resistors |

The 5 fF wire loads are gone from `cells/qsp_dsc.spice`. DRC is clean in the kit's KLayout deck and in Magic's full rules, LVS matches (268 devices in Netgen's count after parallel fingers are merged, and 18 ports), and the DSC is 45,965 um2 (`signoff run signoff/quasp_dsc.toml --only drawn` on the present layout). In the CI run of 6eb2e8e the extraction of that layout held 3.28 pF of wiring, all nets together.

## Retiming flops that never took the run

### What we saw

The first extracted DSC read A-B of -14.8 mV at both +5 and -5 ps in the `dsc` bench of `signoff/quasp_dsc.toml` (tt_1v80_27c). run_r stayed low after dsc_run rose. clock rose in about 0.5 ns and clock_n never fell below 0.95 V, so the master never opened.

### Cause

The clock inverters are minimum devices, sized for a schematic with no wire on clock and clock_n. The first floorplan put all the retiming nfets in one run and all the pfets in the next, with the control buffers (up to 4 um wide, which set the row's height) in the same row. clock and clock_n carried 26 to 30 fF of wiring.

### Fix

The clocked devices of both flops sit around the clock inverters, and the control buffers moved to the generator's row, so the row is 0.84 um high. clock carries about 17 fF and clock_n about 19 fF, and the flops take run and swap on the first pc edge at tt_1v80_27c, where clock_n falls to about 0.17 V.

### At ss_1v71_105c

At ss_1v71_105c clock_n fell only to 0.44 V and the run flop never took the run. Larger clock inverters alone did not mend it: run_m rose to about 1.3 V through the 0.42 um pass gate in the 0.4 ns window and fell back. The section below, behind the multiplexer, has the fix.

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

## Behind the multiplexer

### What we saw

The `dsc` bench of `signoff/quasp_dsc.toml` drove pa, pb and pc from bench drivers at a 50% duty cycle. Fed through qsp_mux, as qsp_pll wires it, the drawn DSC read A-B of +0.571 mV at both +5 and -5 ps at tt_1v80_27c and +0.524 mV at ss_1v71_105c, and the comparator read 1 in both orders; ff_1v89_m40c read +25.9 and -78.5 mV. The bench now feeds the drawn DSC through the multiplexer's schematic, with the `sense` bench's phases and controls, and the row `dsc_sign` holds the comparator's two decisions.

### Cause

- qsp_mux's outputs were high for 816 ps of the 1250 ps period at tt_1v80_27c and for 999 ps at ss, 1.71 V, -40 C. The tap inverter's 4 um pfet brought the tap's rising edge 225 ps after the phase's fall at ss, 1.71 V, -40 C, against 27 ps for the falling edge, and the node behind the pass gates rose in 171 ps against 36 ps. At that crossing pb was still high when pa rose, so the generator failed there on the schematic too: the `dsc_sign` bench of `signoff/quasp.toml` read +84.5 and +46.6 mV.
- The run and swap flops' masters were open only while pc was low: 425 ps at tt_1v80_27c and 347 ps at ss_1v71_105c. Their minimum clock inverters drove 16 and 19 fF of drawn wire, so clock peaked at 1.6 V and clock_n bottomed at 0.72 V at tt_1v80_27c, and run_m stayed below 0.4 V.
- Behind the flops, minimum inverters drove run_r and swap_r with 101 and 106 fF of wire, and 1 by 2 um buffers drove the generator's 16 um enables and the cap switches' 56 um of gates, so the retimed controls took 950 ps from pc's rise at ss_1v71_105c against the 938 ps to the next pa.
- At ss_1v71_105c the pulses were runts. Each pulse net carries about 102 fF of wire and, with its four selects, about 315 fF; the 16 by 32 um buffer brought pulse1 to 1.45 V and pulse2 to 1.41 V of 1.71 V, and the pulse2 side's select outputs were 61 ps wide against 142 ps for pulse1's.

### Fix

- Multiplexer: the tap pfets are 8 um, as wide as the nfets; the restore inverters' nfets are 8 um, so the slow rising node switches them early; the drive stages' pfets are 16 um. The outputs are high for 615 ps at tt_1v80_27c and 692 ps at ss, 1.71 V, -40 C (a debug copy of the bench's deck on the final cells). Each phase now drives 16 um of tap gate in place of 12 um.
- Retiming: the slaves open for a window that pc's rising edge starts and a three-stage delay line ends, and the masters are open for the rest of the cycle. pc alone clocks the flops, which the DAC runs need with pa and pb held low. The line's stages are weak in the direction that pc's rise takes and strong back, so it resets within pc's low time. On the extracted netlist of the CI run of 6eb2e8e the slaves are open for 648, 752 and 516 ps at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c, against pc high for 615, 632 and 604 ps: at tt and ss pc's fall ends the window, and the line ends it at ff (a debug copy of the bench's deck).
- The flops' pass gates are 1.5 um, the masters' inverters 1 by 2 um and the slaves' outputs 4 by 8 um; run_n, the enables and the selects' and cap switches' controls each drive about four times their input; the delayed phases are driven by 4 by 8 um inverters, since pc_late carries 55 fF of drawn wire to the retiming row.
- Pulses: the buffers are 24 by 48 um, drawn in 8 um fingers, and cap_swap's track lies between bias_p and pulse1, whose edges had moved bias_p through 9.3 fF; 1.3 fF is left.
- Bench: the `sense` bench's reset has a second cycle, so the retiming flops take the idle controls at one pc edge before the run, as the product's 16 cycles of reset give them. With one cycle the flops kept the state of the operating point (run and swap high), and the swap took effect during the first pulse pair: -29 mV at tt_1v80_27c in both orders.

On that layout, before the drivers of the section "Fed by the ring's own phase buffers" below, the drawn DSC behind the multiplexer (`signoff sim signoff/quasp_dsc.toml dsc --corner CORNER --at temp=T --at vdd=V -j 1`, extracted DSC and comparator, the multiplexer's schematic):

| Process | Supply | Temperature | A-B at +5 ps | A-B at -5 ps | Gain |
|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | +59.4 mV | -32.1 mV | 9.15 mV/ps |
| ss | 1.71 V | 105 C | +145.0 mV | -23.2 mV | 16.82 mV/ps |
| ff | 1.89 V | -40 C | +36.5 mV | -57.5 mV | 9.40 mV/ps |
| tt | 1.71 V | -40 C | +55.4 mV | -42.0 mV | 9.75 mV/ps |
| tt | 1.89 V | -40 C | +45.1 mV | -45.4 mV | 9.06 mV/ps |
| tt | 1.71 V | 105 C | +60.1 mV | -38.9 mV | 9.90 mV/ps |
| tt | 1.89 V | 105 C | +57.3 mV | -31.2 mV | 8.85 mV/ps |
| ss | 1.71 V | -40 C | +60.0 mV | -51.2 mV | 11.12 mV/ps |
| ss | 1.89 V | -40 C | +54.1 mV | -33.0 mV | 8.71 mV/ps |
| ss | 1.89 V | 105 C | +68.1 mV | -31.4 mV | 9.96 mV/ps |
| ff | 1.71 V | -40 C | +50.9 mV | -41.3 mV | 9.22 mV/ps |
| ff | 1.71 V | 105 C | +60.9 mV | -30.2 mV | 9.10 mV/ps |
| ff | 1.89 V | 105 C | +46.4 mV | -44.4 mV | 9.08 mV/ps |

The comparator decided right in both orders at every point. The offsets run from -1.1 ps (ff, 1.89 V, -40 C) to +3.6 ps (ss, 1.71 V, 105 C), against the schematic's -0.3 to -0.9 ps at the three corners.

### Attempts not kept

Each was drawn with DRC clean and LVS matched. Figures are A-B at +5 and -5 ps from the `dsc` bench of `signoff/quasp_dsc.toml` at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c.

| Attempt | tt_1v80_27c | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|---|
| H: flops clocked by the NAND of the three delayed phases, with the sizes above | +128.4 / -0.2 mV | +21.6 / +9.6 mV | +24.6 / -80.5 mV |
| I: the first delay line, 0.35 um long devices, which on its drawn wire took about 900 ps | +107.3 / -32.9 mV | +46.7 / +20.3 mV | +21.3 / -84.9 mV |
| J: as I, pulse buffers in three stages (8 by 16, 16 by 32, 40 by 80 um), select drivers 4 by 8 um, bias_p's track beside vb, a vss column between the pulse columns | -1.8 / -70.5 mV | +63.5 / +4.5 mV | +10.0 / -71.3 mV |
| K: as J, buffers in 8 um fingers, swap_r's track between bias_p and pulse1 | -11.9 / -81.5 mV | +47.3 / -6.2 mV | -14.9 / -96.0 mV |
| L: the fixed retiming and multiplexer, 16 by 32 um pulse buffers | +103.5 / -16.1 mV | +250.6 / +45.5 mV | +17.7 / -86.3 mV |
| M: as L, with J's pulse path and cap_swap beside pulse1 | +7.1 / -56.7 mV | -50.7 / -101.7 mV | -17.1 / -98.9 mV |
| N: as L, 24 by 48 um pulse buffers, bias_p beside pulse1 | +15.7 / -74.4 mV | +112.3 / -50.0 mV | -34.7 / -127.1 mV |

- H could not clock its flops in the DAC runs, which hold pa and pb low; the DAC steps read 0 at ff_1v89_m40c on the schematic.
- Stronger pulse paths (J, K, M) moved the offset negative at every corner, by up to -15 ps. With every coupling of pulse1 and pulse2 moved to ground on K's extracted netlist, A-B still moved by -1.2 and -3.3 mV a pair at tt_1v80_27c, so that offset is not the pulse nets' coupling; it was not traced further.
- N against the fix shows bias_p's part: with pulse1 beside bias_p the offset at ff_1v89_m40c was -8.9 ps, and with cap_swap between them -1.1 ps.

## Fed by the ring's own phase buffers

### What we saw

The `ring` bench of `signoff/quasp_dsc.toml` runs the ring, its bias and its eight phase buffers at the corner's lock point, each phase on its PHY load and TSPC stage, into the multiplexer's schematic and the drawn DSC and comparator, and sets T1 - T2 of about 4 ps either way with a load added to ph1. At ss_1v71_105c it read +4.08 and -4.11 ps as A-B +247.2 and +58.7 mV, both as T1 > T2 (offset +6.7 ps); tt_1v80_27c, ff_1v89_m40c and ss at 1.71 V, -40 C read right, with offsets of +1.4, -0.9 and +3.9 ps. The same bench with the DSC's schematic read +32.8 and -48.2 mV at ss_1v71_105c (offset -0.7 ps), and the multiplexer's outputs carried the phases' T1 - T2 with an offset of -0.3 ps, so the error was the drawn DSC's.

### Cause

Two parts, both at ss_1v71_105c, seen in debug copies of the bench's decks on the extracted netlist with the DSC's inner nodes written out:

- The select drivers (2 by 4 um) drove the pump switches' gates and their drawn wires with triangles: up1_low fell only to 0.15 V and rose again, and the pulses at the switch gates were 180 ps (up) and 171 ps (down) wide against 206 to 210 ps at the select nodes. A difference of 3 ps between pulse1 and pulse2 at the selects was gone at the switch gates, and A-B moved by the same amount per pulse pair in both halves of the run, so the chopping did not remove it: per pair the path read about +5.5 ps of offset.
- The retiming flops' masters took their input through 1.5 um pass gates onto their drawn inner nets. swap_m rose from 0.1 to about 1.4 V in the 0.5 ns the master was open, whether dsc_swap changed just before the master closed or 0.35 ns before it opened, and then hung near 1.4 V; swap_r took about 1.5 ns to rise, so the selects and cap switches changed during a pulse pair. That pair stepped A-B by +9 to +42 mV with the bench's control timing and by about -60 mV with the controls half a period later.

Where the phases' slower edges enter was not traced; with the bench's phase drivers the same path read +3.6 ps at ss_1v71_105c.

### Attempts

Each attempt was first tried on a copy of the extracted netlist at ss_1v71_105c, with devices added or their widths scaled in the netlist, and the two decisions of the bench's deck rerun. A-B at +4.08 / -4.11 ps:

| Attempt | ss_1v71_105c |
|---|---|
| 1a: each select also joins the spare pulse through an off transmission gate, so pulse2's end sees a rising neighbour as pulse1's end does | +386.4 / +82.7 mV |
| 1b: as 1a, with a spare that rises on pc and falls on pa through a NOR, and equal gate loads on pa, pb and pc | +424.0 / +94.4 mV |
| 2: select drivers 4 by 8 um | +120.0 / +32.0 mV: the swap stepped A-B by +68 and +80 mV, and without those steps the pairs read right with about +0.2 ps of offset |
| 3: as 2, with the flops' input gates 4 um and their masters' inverters 2 by 4 um | +58.2 / -43.0 mV |

Attempt 1 rested on the idea that pulse1's end and pulse2's start, on the same pb edge, couple through the selects' off gates, while pulse1's start and pulse2's end have no neighbour; balancing the neighbours made the offset larger, so that coupling is not the main part. It is not kept.

### Fix

Attempt 3, drawn: the select drivers are 4 by 8 um (the p devices in two fingers), the flops' input gates 4 um in two fingers, and the masters' inverters 2 by 4 um. DRC is clean in both decks and LVS matches (`signoff run signoff/quasp_dsc.toml --only drawn`). The `ring` bench (`signoff sim signoff/quasp_dsc.toml ring --corner CORNER --at temp=T --at vdd=V`, extracted DSC and comparator, the multiplexer's schematic):

| Process | Supply | Temperature | Lock band, vctrl | T1 - T2 | A-B | Decisions | Gain | Offset |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 3, 0.8019 V | +4.16 / -4.11 ps | +33.1 / -50.1 mV | right | 10.06 mV/ps | -0.87 ps |
| tt | 1.71 V | -40 C | 6, 0.7606 V | +4.03 / -4.08 ps | +41.5 / -49.6 mV | right | 11.23 mV/ps | -0.33 ps |
| tt | 1.71 V | 105 C | 3, 0.7813 V | +4.06 / -4.11 ps | +84.3 / +1.8 mV | wrong: T1 < T2 read as T1 > T2 | 10.10 mV/ps | +4.28 ps |
| tt | 1.89 V | -40 C | 3, 0.8402 V | +4.06 / -4.07 ps | +87.6 / -2.7 mV | right | 11.12 mV/ps | +3.83 ps |
| tt | 1.89 V | 105 C | 2, 0.8984 V | +4.18 / -4.16 ps | +35.6 / -45.1 mV | right | 9.68 mV/ps | -0.50 ps |
| ss | 1.71 V | -40 C | 7, 0.6604 V | +3.99 / -4.02 ps | +34.2 / -65.1 mV | right | 12.39 mV/ps | -1.23 ps |
| ss | 1.71 V | 105 C | 5, 0.7428 V | +4.08 / -4.10 ps | +65.1 / -45.9 mV | right | 13.55 mV/ps | +0.72 ps |
| ss | 1.89 V | -40 C | 6, 0.8212 V | +4.03 / -4.08 ps | +85.7 / -0.2 mV | right | 10.59 mV/ps | +4.06 ps |
| ss | 1.89 V | 105 C | 4, 0.8887 V | +4.12 / -4.18 ps | +78.3 / -3.2 mV | right | 9.82 mV/ps | +3.85 ps |
| ff | 1.71 V | -40 C | 2, 0.7379 V | +4.09 / -4.11 ps | +24.2 / -72.4 mV | right | 11.79 mV/ps | -2.03 ps |
| ff | 1.71 V | 105 C | 1, 0.7869 V | +4.19 / -4.24 ps | +38.2 / -46.7 mV | right | 10.07 mV/ps | -0.40 ps |
| ff | 1.89 V | -40 C | 1, 0.8674 V | +4.19 / -4.22 ps | +6.0 / -90.7 mV | right | 11.50 mV/ps | -3.67 ps |
| ff | 1.89 V | 105 C | 0, 0.8478 V | +4.30 / -4.35 ps | +31.4 / -58.6 mV | right | 10.41 mV/ps | -1.28 ps |

### Left open on that layout

At tt, 1.71 V, 105 C the path read -4.11 ps as T1 > T2 (offset +4.28 ps), and at tt, 1.89 V, -40 C and ss at 1.89 V, -40 and 105 C it kept the right sign by 0.2 to 3.2 mV (offsets +3.8 to +4.1 ps). At those four crossings A-B moves by +37 to +64 mV in both orders over the two periods in which the run stops, and by 2 to 5 mV at the swap, while the pulse pairs themselves read with offsets near those of the other crossings; at ss_1v71_105c the swap still steps A-B by about -34 mV and the stop by +9 to +18 mV, and at ff_1v89_m40c the stop by -10 to -13 mV. A step that comes alike in both orders is a pulse cut short or left unpaired when run_r or swap_r changes. So the retimed controls still change inside a pulse pair at some crossings with the bench's control timing (the sequencer's edge 0.45 ns after a ph0 edge); where in the retiming window they land at each crossing was not measured. This was attempt 3 of 3 on the row; the retiming of the next section mends it, and the crossings now read right.

Timing arithmetic on the stored waveforms (no new runs) points at the retiming's latency rather than a missed setup time:

- At ss_1v71_105c the last pulse2 leaves the pump switches 324 to 412 ps after pc's rise and the next pa comes at 937 ps, so every retimed load must switch between about 412 and 937 ps (measured on the debug decks).
- On the flop with 1.5 um input gates, the select controls and cap_swap switched 1297 to 1647 ps after pc, both when dsc_swap came 20 ps before pc and when it came 910 ps before the master closed (measured).
- With the present cells the steps sort by corner, not by where the control edge lands against pc (correlation about 0.1). From the step sizes, the enables fall about 1047 to 1144 ps after pc at the four crossings above (estimated).
- The clock falls 246 ps after pc, and clock_n follows 125 ps later (measured at ss). A local slave at each load group, or a first flop on pc's fall, are the candidates. Neither was drawn or run.

## Controls arriving anywhere in the period

### What we saw

The controls come from cal_clk, which the divider takes from ph0 through logic whose delays the flow sets, so they may reach the DSC at any point of the 1.25 ns output period. The `ring` bench put them 0.45 ns after a ph0 rise. Debug copies of its decks at ss_1v71_105c on the layout of the section above, with the controls' source edges 0.20, 0.45, 0.70, 0.95 and 1.20 ns after a ph0 rise and the bench's two periods of reset, read +4.08 / -4.11 ps as:

| Arrival | 0.20 ns | 0.45 ns | 0.70 ns | 0.95 ns | 1.20 ns |
|---|---|---|---|---|---|
| A-B | +89.3 / -19.3 mV | +65.1 / -45.9 mV | +95.1 / -13.5 mV | +86.7 / -20.8 mV | +89.3 / -19.4 mV |
| Offset | +2.65 ps | +0.72 ps | +3.09 ps | +2.52 ps | +2.64 ps |

All ten decisions were right there, but the offset moved by 2.4 ps with the arrival. With the sequencer's 16 periods of reset the -4.10 ps runs read -8.9, -35.2, -9.2, -9.2 and -9.1 mV. With the controls 0.55 ns after ph0, dsc_run fell 74 ps after pc's rise and run_r followed 1.84 ns later: the master had closed on a changing input and hung.

### Cause

Measured on the same decks at ss_1v71_105c, after pc's rise, with the next pa 935 to 937 ps after it:

- run_r switched at 753 to 904 ps, and the enables run1 and run2 at 1051 to 1076 ps when the run started and 1208 to 1249 ps when it stopped, inside the next pair's first pulse, and 160 ps apart, so the first and last pulse1 were cut by different amounts.
- The selects' swap controls switched at 1144 to 1166 ps and cap_swap at 1186 to 1210 ps.
- The clock was three gates after pc (pc_n, pc_late, the window NAND) and clock_n four, and the enables three more after the slave (run_r, run_n, the buffers), each on drawn wire.
- A control edge that lands while the master closes leaves it undecided, and the slave passes that on, so the launch time then follows the arrival.

The enables must change between pc_n's fall, which ends pulse2 at its gate, and the next pa (about 0.1 to 0.94 ns after pc's rise at ss_1v71_105c). The selects must change after pulse2 has left them and before the next pulse1 reaches them, and the cap switches after pulse2's current has left the pumps (about 0.41 ns).

### Attempts

1. The clock straight from pc_late, with clock its inverse (no window line or NAND), the enables' inverters fed from run_s, and an early latch (0.42 um pass gates) in front of each master, open while pc is high. Tried first on a copy of the extracted netlist at ss_1v71_105c: the enables switched at 334 and 763 ps, the selects at 877 ps and cap_swap at 914 ps, alike for arrivals of 0.55 and 0.70 ns, and A-B read +87.7 / -13.8 mV at both. Drawn (DRC clean, LVS matched), it was arrival-independent at tt_1v80_27c (offset -0.66 to -0.68 ps) and ff_1v89_m40c (-2.42 to -2.49 ps). At ss it was not: offsets of +1.5 to +3.1 ps at 105 C, and at -40 C, 1.71 V the arrival of 1.20 ns read -4.02 ps as T1 > T2 (A-B +114.7 / +16.0 mV, offset +5.3 ps). On the drawn wire the early latch took 0.5 to 0.7 ns to flip and the master about 0.45 ns, so the early latch was still changing when pc fell and the master flipped, fell back and flipped again a period later; the swap then landed 1135 to 1175 ps after pc and stepped A-B by -28.5 mV.
2. As 1, with the early latch opened two gates after pc_late's rise (early_open and early_open_n, after the master has closed, so a new value never races into a closing master), its input inverter 1 by 2 um, pass gates 1 um and inverter 2 by 4 um, and the masters' input gates 4 um. Kept.

### Fix

Attempt 2, drawn: each control passes an early latch open while pc is high, from two gates after pc_late's rise, then the master (open while pc is low) and the slave (open while pc is high) of a flop on pc's rise. The clock is pc_late and its inverse, and the enables' three inverters take the slave's node, so each enable is one gate after the slave. The window line, the clock NAND, its buffer and run_n are gone. DRC is clean in both decks and LVS matches (`signoff run signoff/quasp_dsc.toml --only drawn`).

The `ring` bench now runs the controls at five arrivals, 0.20 to 1.20 ns after a ph0 rise, one run each (`signoff sim signoff/quasp_dsc.toml ring --corner CORNER`, extracted DSC and comparator):

| Point | A-B at about +4 ps | A-B at about -4 ps | Decisions | Offset over the five arrivals |
|---|---|---|---|---|
| tt_1v80_27c | +28.3 to +35.9 mV | -47.7 to -55.3 mV | all right | -1.36 to -0.61 ps |
| ss_1v71_105c | +82.6 to +91.8 mV | -14.7 to -25.6 mV | all right | +2.17 to +2.97 ps |
| ss, 1.71 V, -40 C | +72.6 to +87.7 mV | -9.7 to -26.5 mV | all right | +1.87 to +3.22 ps |
| ff_1v89_m40c | +19.6 to +19.7 mV | -74.2 to -74.3 mV | all right | -2.44 to -2.42 ps |

In the ss_1v71_105c runs, read pair by pair at each pc edge, A-B moves by at most about 1.5 mV, in both orders alike, as the run starts and stops, against +37 to +64 mV at the worst crossings before, so the first and last pairs are whole. The swap still steps A-B by -7 to -19 mV in the +4 ps runs and by +1 to -13 mV in the -4 ps runs, by different amounts at different arrivals; where it lands against the pairs was not measured on this layout. The DSC's own bench on this layout (`signoff sim signoff/quasp_dsc.toml dsc --corner CORNER`) gives +31.8 / -44.5, +80.2 / -16.2 and +17.8 / -71.6 mV for +5 / -5 ps at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c (7.63, 9.63 and 8.94 mV/ps), with the latch eight cycles after the stop edge. The `sense`, `dsc` and `spacing` benches had read one cycle after the stop, which this retiming, up to two pc edges from a control's arrival, no longer allows: the spacing bench's DAC runs then stopped before the run had, and all ten samples failed their settling check in the CI run of 13ab04f (stopped after the main configuration). They now latch where the product does, half a cal_clk period after the stop, and the spacing bench's DAC runs clock pc for two cycles after each control edge.

At the nine other crossings, with the controls at 0.45 and 1.20 ns (`signoff sim signoff/quasp_dsc.toml ring --corner CORNER --at temp=T --at vdd=V --at arrival_ps=450,1200`), every decision was right, with offsets of -1.45 to +0.91 ps; tt at 1.71 V, 105 C, which read -4.11 ps as T1 > T2 on the layout before, now reads +49.4 / -31.9 mV (offset +0.91 ps). The three other arrivals were not run there.

### Still open

The offset that is left, about +2.5 ps at ss and -2.4 ps at ff, is the pulse pairs' own: in the ss_1v71_105c runs each pair adds about +1.1 mV in both halves of the run beyond what T1 - T2 gives, so the chopping does not remove it, and with the DSC's schematic the same bench read -0.7 ps there (section above). It leaves about 1 ps of margin at 4 ps and none for the sensing path's mismatch, which the ring bench does not sample. It stands in `signoff/pending` as `dsc_ring_mismatch`.

## The pulse pairs' own offset

### What we saw

The `dsc` bench read A-B of +31.8 / -44.5, +80.2 / -16.2 and +17.8 / -71.6 mV at tt_1v80_27c, ss_1v71_105c and ff_1v89_m40c, offsets of -0.8, +3.3 and -3.0 ps, against -0.5 to -0.8 ps for the DSC's schematic. Debug copies of the bench's deck at zero skew (16 + 16 pairs, a 0 V source between each pump and its cap switches, the generator's and selects' nodes written out) read A-B at the latch as +3.18 and -2.84 ps of offset at ss_1v71_105c and ff_1v89_m40c, so they stand in for the bench.

Widths from 50% to 50%, steady pairs of the first half (the second half agrees), schematic against extracted:

| Stage | ss, schematic | ss, extracted | ff, schematic | ff, extracted |
|---|---|---|---|---|
| T1 - T2 at pa, pb, pc | +0.60 ps | -0.22 ps | -0.02 ps | -0.33 ps |
| pulse1_n, pulse2_n | 205.4, 205.6 ps | 232.8, 234.5 ps | 197.9, 198.5 ps | 217.5, 218.7 ps |
| pulse1, pulse2 | 197.6, 197.6 ps | 206.7, 203.7 ps | 190.1, 190.5 ps | 202.2, 201.6 ps |
| selects carrying pulse1, pulse2 | 197.5, 197.3 ps | 204.1, 198.5 ps | 194.4, 194.8 ps | 207.1, 206.6 ps |
| pump switches on, pulse1 less pulse2 (up, down) | -0.1, -0.2 ps | +9.7, +9.3 ps | -0.3, -0.6 ps | +2.7, +2.3 ps |
| A-B per pair, mean of the halves | -0.46 mV | +1.90 mV | -0.37 mV | -1.16 mV |

### Cause

The difference grows in the pulse buffers and the selects. pulse1's end and pulse2's start come from the same pb edge, 51 ps apart at ss_1v71_105c (pulse2 rises at pb + 162 ps, pulse1 falls at pb + 213 ps) with drawn edges of 65 to 84 ps at the pulse nets and 90 to 153 ps at the selects (20% to 80%; 36 to 76 ps in the schematic). There the pulse1 side falls while the pulse2 side rises, and each side's falling or rising edge is slowed by the other through 5.4 fF between the pulse nets and about 3.1 fF from each select node to the pulse on its off gate, 30 fF in all. Moving the select tracks below the pulse tracks left that 3.1 fF as it was, so it belongs to the transmission gates' own contacts and stubs. pulse1's start and pulse2's end have no such neighbour, so pulse1 comes out wider and pulse2 narrower, and each stage after that turns the slower edges into more width at its threshold. The slow corner's edges overlap most.

The sign at ff_1v89_m40c comes from other couplings that pull the other way. With the couplings of one group moved to ground at both ends of the extracted netlist, the zero-skew offset became:

| Couplings moved to ground | ss_1v71_105c | ff_1v89_m40c |
|---|---|---|
| none | +3.18 ps | -2.84 ps |
| every coupling | -1.20 ps | -1.44 ps |
| every parasitic capacitance removed | -0.58 ps | -0.55 ps |
| pulse1, pulse2 and the four select nodes among themselves (30 fF) | -3.27 ps | -5.56 ps |
| of those, the select nodes to the pulses (24.8 fF) | -1.67 ps | -4.90 ps |
| bias_p and bias_n to every net | +3.60 ps | +0.05 ps |
| bias_p to pulse1 alone (1.3 fF, against 0.24 fF to pulse2) | | -1.49 ps |
| pa, pb and pc to every net | +5.61 ps | -1.51 ps |
| pa_late to pa, pb and pc (7 fF) | +4.60 ps | |
| pa to pa_n, pb to pb_n, pc to pc_n | +4.39 ps | |

- bias_p lies one track from pulse1 where cap_swap's track ends. pulse1 is high in T1 alone, so its kick lowers the up current in T1 of both halves.
- pa_late rises across pb's edge at ss_1v71_105c (50% at pa + 127 ps, 109 ps from 20% to 80%) and pulls pb earlier through 2.05 fF. pa_n carries 21.6 fF against 47 fF on pb_n and pc_n, so its faster fall holds back pa's rise through 6.55 fF.
- Pump switch drives to the pump nodes, the pulses to the cap switch controls and swap_r, and the generator's inner nets each add a further -0.4 to -1.0 ps at ff_1v89_m40c.

The drawn offset is the sum of these. Taking out one group moves the others into view: without the select couplings the path reads -5.6 ps at ff_1v89_m40c, and stronger pulse buffers alone (twice the width, in the netlist) read +1.18 and -4.16 ps, which fits the stronger pulse paths of J, K and M moving the offset negative.

### Attempt, not in the layout yet

The change below went with a rebuilt multiplexer that is not in the cells yet (`doc/notes/sense-mux-output-chains.md`), so the present layout keeps 24 by 48 um buffers and 10 by 10 um bias caps.

- Pulse buffers 32 by 64 um, which cuts the overlap at pb.
- Bias caps 30 by 30 um, so that the kicks on bias_p and bias_n that differ between T1 and T2 are a third as large.
- cap_swap's track across all of bias_p's terminals, which left 0.25 fF between bias_p and pulse1.

DRC was clean in both decks and LVS matched (268 devices in Netgen's count and 18 ports, `signoff run signoff/quasp_dsc.toml --only drawn` on commit 7e1932f); the DSC was 50,019 um2 with 3.67 pF of wiring. The `dsc` bench (`signoff sim signoff/quasp_dsc.toml dsc --corner CORNER`):

| Corner | A-B at +5 ps | A-B at -5 ps | Gain | Offset |
|---|---|---|---|---|
| tt_1v80_27c | +29.7 mV | -44.9 mV | 7.47 mV/ps | -1.02 ps |
| ss_1v71_105c | +59.9 mV | -31.5 mV | 9.14 mV/ps | +1.56 ps |
| ff_1v89_m40c | +28.6 mV | -58.8 mV | 8.75 mV/ps | -1.73 ps |

Behind the rebuilt multiplexer, the `.ci/run` of 7e1932f read +33.7 / -40.5, +57.2 / -38.6 and +30.3 / -57.6 mV (7.42, 9.58 and 8.80 mV/ps, offsets -0.46, +0.97 and -1.55 ps). The ring bench was not run to its end on this layout.

### Still open

The offset is still above 1 ps at all three corners. In the zero-skew debug deck, a drawn variant with 40 by 80 um buffers and 20 by 20 um bias caps read +1.23 and -2.22 ps at ss and ff; on the extracted netlists, 40 by 40 um bias caps read -1.40 ps at ff, and the present layout with the pulses' couplings to cap_swap, cap_swap_n and swap_r moved to ground read +1.48, -0.69 and -1.34 ps at ss, tt and ff. None meets the row at every corner, since the select couplings fall with the corner's edges and the others do not. The drawn path needs the coupling between the two pulse paths and the pulses' couplings to bias_p, pa_late and the switch controls removed together, or balanced with a neighbour that moves at pa's and pc's edges as pulse2 and pulse1 do at pb's.
