* taps: the ring's eight phase buffers at the lock point, with the mux selecting ph2 on pa, pb and pc in turn

* CORNER AND CELLS
* Write the corner's model header and the leaf cells to build/header.spice and build/cells.spice
* first (make decks). The header sets vdd, and benches/taps.py sets the parameters below.
.include ../build/header.spice
.include ../build/cells.spice
.include ../cells/qsp_ring.spice
.include lib/drivers.spice

* PARAMETERS
* band and vctrl are the corner's lock point, found by the loop fit's search, and every buffer holds
* the reset code. From first on the run is seven segments of length segment: idle, line 3 high
* (ph2 on pa), idle, line 2 (ph2 on pb), idle, line 1 (ph2 on pc), idle.
.param band=4 vctrl=0.836 reset=8
.param first=3.75n segment=3.75n ceiling=5p stop=31.875n
.csparam ceiling={ceiling}
.csparam stop={stop}

* SUPPLY, LOCK POINT, BAND AND CODE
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
vtrim0 trimsource0 0 {vdd*(floor(reset)-2*floor(reset/2))}
rtrim0 trimsource0 trim0 1k
vtrim1 trimsource1 0 {vdd*(floor(reset/2)-2*floor(reset/4))}
rtrim1 trimsource1 trim1 1k
vtrim2 trimsource2 0 {vdd*(floor(reset/4)-2*floor(reset/8))}
rtrim2 trimsource2 trim2 1k
vtrim3 trimsource3 0 {vdd*(floor(reset/8)-2*floor(reset/16))}
rtrim3 trimsource3 trim3 1k

* RING AND PHASE BUFFERS
xring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring
xbuffer0 r0p r0n ph0 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer1 r1p r1n ph1 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer2 r2p r2n ph2 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer3 r3p r3n ph3 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer4 r0n r0p ph4 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer5 r1n r1p ph5 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer6 r2n r2p ph6 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer7 r3n r3p ph7 trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer

* PHY AND DIVIDER INPUTS
* Each phase drives the PHY's 50 fF and a TSPC stage (the divider's on ph0, an equal dummy on the
* others) besides its mux tap.
cphy0 ph0 vss 50f
cphy1 ph1 vss 50f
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

* SELECT LINES
* Logic outputs with 100 ps edges behind the bench driver; lines 0 and 4 to 7 stay low.
vsel1 selsource1 0 pwl(0 0 {first+5*segment} 0 {first+5*segment+100p} {vdd} {first+6*segment} {vdd}
+ {first+6*segment+100p} 0)
vsel2 selsource2 0 pwl(0 0 {first+3*segment} 0 {first+3*segment+100p} {vdd} {first+4*segment} {vdd}
+ {first+4*segment+100p} 0)
vsel3 selsource3 0 pwl(0 0 {first+segment} 0 {first+segment+100p} {vdd} {first+2*segment} {vdd}
+ {first+2*segment+100p} 0)
vidle idlesource 0 0
xsel0 idlesource sel0 vdd vss bench_driver
xsel1 selsource1 sel1 vdd vss bench_driver
xsel2 selsource2 sel2 vdd vss bench_driver
xsel3 selsource3 sel3 vdd vss bench_driver
xsel4 idlesource sel4 vdd vss bench_driver
xsel5 idlesource sel5 vdd vss bench_driver
xsel6 idlesource sel6 vdd vss bench_driver
xsel7 idlesource sel7 vdd vss bench_driver

* MUX AND DSC
* The DSC is held in reset, as between decisions, and loads pa, pb and pc as it does in one.
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd vss qsp_mux
xdsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb
+ vdd vss qsp_dsc
rreset vdd dsc_reset 1k
rrun vss dsc_run 1k
rswap vss dsc_swap 1k
roffset0 vss offset0 1k
roffset1 vss offset1 1k
roffset2 vss offset2 1k
roffset3 vss offset3 1k
roffset4 vss offset4 1k
roffset5 vss offset5 1k
roffset6 vss offset6 1k
roffset7 vss offset7 1k

* START
* The ring starts mid-cycle with stage 2 switching and each TSPC stage from one state, so the
* operating point does not settle on the ring's balanced point.
.ic v(r0p)={vdd} v(r0n)={vctrl} v(r1p)={vdd} v(r1n)={vctrl} v(r2p)={vctrl} v(r2n)={vdd} v(r3p)={vctrl} v(r3n)={vdd}
.ic v(xdivider0.n3)={vdd} v(xdivider1.n3)={vdd} v(xdivider2.n3)={vdd} v(xdivider3.n3)={vdd}
.ic v(xdivider4.n3)={vdd} v(xdivider5.n3)={vdd} v(xdivider6.n3)={vdd} v(xdivider7.n3)={vdd}

.options method=trap klu
.control
set filetype=binary
tran $&ceiling $&stop 0 $&ceiling
write taps.raw v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(pa) v(pb) v(pc)
.endc
.end
