* dsc_ring: the sensing path fed by the ring's own phase buffers at the lock point

* CORNER AND CELLS
* Write the corner's model header and the leaf cells to build/header.spice and build/cells.spice
* first (make decks). The header sets vdd, and benches/dsc_ring.py sets the parameters below.
.include ../build/header.spice
.include ../build/cells.spice
.include ../cells/qsp_ring.spice
.include lib/drivers.spice

* PARAMETERS
* band and vctrl are the corner's lock point, found by the loop fit's own search. dload is added to
* ph1's load, which moves ph1 later (T1 - T2 up) or earlier. period and first are the ring's period
* and a ph0 rising edge, measured by a run with the controls idle (first past the end).
.param band=4 vctrl=0.836 dload=0
.param period=1.25n first=8n stop=70n ceiling=5p
.csparam ceiling={ceiling}
.csparam stop={stop}

* TIMING
* The controls follow a ph0 edge by lag: the divider, the sequencer's flop and the logic's wiring,
* which may put them anywhere in the output period, so benches/dsc_ring.py sets it. Reset is cut to two
* periods, as in the sense bench: reset holds both caps at one level from the operating point on,
* and the second period gives the DSC's retiming flops one pc edge with the idle controls. The
* 16 + 16 periods of integration, the latch clock half a cal_clk period (eight periods) after the
* run and the select held until the latch are the sequencer's. cmp is read 4 ns after the latch,
* twice the drawn comparator's slowest change of state.
.param lag=0.45n rise=100p
.param start={first+lag}
.param run={start+2*period}
.param swap={run+16*period}
.param done={run+32*period}
.param latch={done+8*period}

* SUPPLY, LOCK POINT AND BAND
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k
vband0 bandsource0 0 {vdd*(floor(band)-2*floor(band/2))}
rband0 bandsource0 band0 1k
vband1 bandsource1 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 bandsource1 band1 1k
vband2 bandsource2 0 {vdd*(floor(band/4)-2*floor(band/8))}
rband2 bandsource2 band2 1k

* RING AND PHASE BUFFERS
* As qsp_pll wires them, every trim code at its reset value 8 (bit 3 high) through a logic output's
* resistance.
xring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring
xbuffer0 r0p r0n ph0 trim0_0 trim0_1 trim0_2 trim0_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer1 r1p r1n ph1 trim1_0 trim1_1 trim1_2 trim1_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer2 r2p r2n ph2 trim2_0 trim2_1 trim2_2 trim2_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer3 r3p r3n ph3 trim3_0 trim3_1 trim3_2 trim3_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer4 r0n r0p ph4 trim4_0 trim4_1 trim4_2 trim4_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer5 r1n r1p ph5 trim5_0 trim5_1 trim5_2 trim5_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer6 r2n r2p ph6 trim6_0 trim6_1 trim6_2 trim6_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer7 r3n r3p ph7 trim7_0 trim7_1 trim7_2 trim7_3 vbn vtrim vdd vss qsp_phase_buffer
rtrim0_0 trim0_0 vss 1k
rtrim0_1 trim0_1 vss 1k
rtrim0_2 trim0_2 vss 1k
rtrim0_3 trim0_3 vdd 1k
rtrim1_0 trim1_0 vss 1k
rtrim1_1 trim1_1 vss 1k
rtrim1_2 trim1_2 vss 1k
rtrim1_3 trim1_3 vdd 1k
rtrim2_0 trim2_0 vss 1k
rtrim2_1 trim2_1 vss 1k
rtrim2_2 trim2_2 vss 1k
rtrim2_3 trim2_3 vdd 1k
rtrim3_0 trim3_0 vss 1k
rtrim3_1 trim3_1 vss 1k
rtrim3_2 trim3_2 vss 1k
rtrim3_3 trim3_3 vdd 1k
rtrim4_0 trim4_0 vss 1k
rtrim4_1 trim4_1 vss 1k
rtrim4_2 trim4_2 vss 1k
rtrim4_3 trim4_3 vdd 1k
rtrim5_0 trim5_0 vss 1k
rtrim5_1 trim5_1 vss 1k
rtrim5_2 trim5_2 vss 1k
rtrim5_3 trim5_3 vdd 1k
rtrim6_0 trim6_0 vss 1k
rtrim6_1 trim6_1 vss 1k
rtrim6_2 trim6_2 vss 1k
rtrim6_3 trim6_3 vdd 1k
rtrim7_0 trim7_0 vss 1k
rtrim7_1 trim7_1 vss 1k
rtrim7_2 trim7_2 vss 1k
rtrim7_3 trim7_3 vdd 1k

* PHY AND DIVIDER INPUTS
* Each phase drives the PHY's 50 fF and a TSPC stage: the divider's on ph0, an equal dummy on the
* others. The multiplexer below is the phases' third load.
cphy0 ph0 vss 50f
cphy1 ph1 vss {50f+dload}
cphy2 ph2 vss 50f
cphy3 ph3 vss 50f
cphy4 ph4 vss 50f
cphy5 ph5 vss 50f
cphy6 ph6 vss 50f
cphy7 ph7 vss 50f
xdivider0 ph0 divided0 vdd vss qsp_tspc_div2
xdivider1 ph1 divided1 vdd vss qsp_tspc_div2
xdivider2 ph2 divided2 vdd vss qsp_tspc_div2
xdivider3 ph3 divided3 vdd vss qsp_tspc_div2
xdivider4 ph4 divided4 vdd vss qsp_tspc_div2
xdivider5 ph5 divided5 vdd vss qsp_tspc_div2
xdivider6 ph6 divided6 vdd vss qsp_tspc_div2
xdivider7 ph7 divided7 vdd vss qsp_tspc_div2

* CONTROLS
* The sequencer's lines come through a logic gate's edge; sel1 picks triple (0, 1, 2) from start
* to the latch clock, and the other selects are held low through a logic output's resistance. The
* offset code is 0.
vdsc_reset dsc_reset_src 0 pwl(0 {vdd} {run} {vdd} {run+rise} 0)
xdsc_reset dsc_reset_src dsc_reset vdd vss bench_driver
vdsc_run dsc_run_src 0 pwl(0 0 {run} 0 {run+rise} {vdd} {done} {vdd} {done+rise} 0)
xdsc_run dsc_run_src dsc_run vdd vss bench_driver
vdsc_swap dsc_swap_src 0 pwl(0 0 {swap} 0 {swap+rise} {vdd})
xdsc_swap dsc_swap_src dsc_swap vdd vss bench_driver
vcmp_clk cmp_clk_src 0 pwl(0 0 {latch} 0 {latch+rise} {vdd})
xcmp_clk cmp_clk_src cmp_clk vdd vss bench_driver
vsel1 sel1_src 0 pwl(0 0 {start} 0 {start+rise} {vdd} {latch} {vdd} {latch+rise} 0)
xsel1 sel1_src sel1 vdd vss bench_driver
rsel0 sel0 vss 1k
rsel2 sel2 vss 1k
rsel3 sel3 vss 1k
rsel4 sel4 vss 1k
rsel5 sel5 vss 1k
rsel6 sel6 vss 1k
rsel7 sel7 vss 1k
roffset0 offset0 vss 1k
roffset1 offset1 vss 1k
roffset2 offset2 vss 1k
roffset3 offset3 vss 1k
roffset4 offset4 vss 1k
roffset5 offset5 vss 1k
roffset6 offset6 vss 1k
roffset7 offset7 vss 1k

* SENSING PATH
* As qsp_pll wires it. The drawn comparator's loads are resistors in series, whose inner nodes leave
* the operating point singular at its first step, and the kit's voltage fit of the xhigh_po body
* gives the DSC's common-level divider a second operating point near 20 V; nodesets avoid both.
.nodeset v(xcomparator.pre_p)={vdd-0.4} v(xcomparator.pre_n)={vdd-0.4} v(xdsc.vcm)={0.55*vdd}
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd vss qsp_mux
xdsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb vdd vss qsp_dsc
xcomparator va vb cmp_clk cmp vdd vss qsp_comparator

* LOGIC INPUT ON cmp
xload_n cmp_load cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* START
* The ring starts mid-cycle with stage 2 switching and each TSPC stage from one state, so the
* operating point does not settle on the ring's balanced point. The phases' nodesets agree with the
* ring's start; without them the first step of the operating point is singular at a mux tap.
.nodeset v(ph0)={vdd} v(ph1)={vdd} v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)=0 v(ph6)={vdd} v(ph7)={vdd}
.ic v(r0p)={vdd} v(r0n)={vctrl} v(r1p)={vdd} v(r1n)={vctrl} v(r2p)={vctrl} v(r2n)={vdd} v(r3p)={vctrl} v(r3n)={vdd}
.ic v(xdivider0.n3)={vdd} v(xdivider1.n3)={vdd} v(xdivider2.n3)={vdd} v(xdivider3.n3)={vdd}
.ic v(xdivider4.n3)={vdd} v(xdivider5.n3)={vdd} v(xdivider6.n3)={vdd} v(xdivider7.n3)={vdd}

* RUN
* The DSC integrates pulses of about 150 ps, so the step ceiling is 5 ps. Only the written vectors
* are kept, which holds a run's memory to a fraction of all its nodes'.
.options method=trap klu
.save v(ph0) v(ph1) v(ph2) v(pa) v(pb) v(pc) v(va) v(vb) v(cmp) v(cmp_clk)
.control
set filetype=binary
tran $&ceiling $&stop 0 $&ceiling
write dsc_ring.raw v(ph0) v(ph1) v(ph2) v(pa) v(pb) v(pc) v(va) v(vb) v(cmp) v(cmp_clk)
.endc
.end
