* trimstep: the ring's eight phase buffers at the lock point, their trim codes held or stepped

* CORNER AND CELLS
* Write the corner's model header and the leaf cells to build/header.spice and build/cells.spice
* first (make decks). The header sets vdd, and benches/trimstep.py sets the parameters below.
.include ../build/header.spice
.include ../build/cells.spice
.include ../cells/qsp_ring.spice

* PARAMETERS
* band and vctrl are the corner's lock point, found by the loop fit's search. The first two runs
* hold buffer k at code k and at code 8+k. In the third, buffers 0 to 3 each make one step between
* the reset code and the code below it, each direction with the rising bits first and with the
* falling bits first, skew apart, from first on at spacing apart; buffers 4 to 7 repeat the four
* steps one spacing later, so each step also lands half a period later against its buffer's own
* edges and in the other cycle of its TSPC stage.
.param band=4 vctrl=0.836 reset=8
.param stepped=0 base=0 skew=300p first=12.5n spacing=1.25n
.param ceiling=5p static_stop=10.25n step_stop=36.25n
.csparam ceiling={ceiling}
.csparam static_stop={static_stop}
.csparam step_stop={step_stop}

* TRIM CODE SOURCE
* Each bit is a logic output through 1 kohm with a 50 ps edge. At time at the code goes from from to
* to: with lead=1 the bits that rise change first and those that fall skew later, with lead=0 the
* other way round.
.subckt trim_source t0 t1 t2 t3 from=8 to=8 at=1 lead=1
.param f0={floor(from)-2*floor(from/2)} n0={floor(to)-2*floor(to/2)}
.param f1={floor(from/2)-2*floor(from/4)} n1={floor(to/2)-2*floor(to/4)}
.param f2={floor(from/4)-2*floor(from/8)} n2={floor(to/4)-2*floor(to/8)}
.param f3={floor(from/8)-2*floor(from/16)} n3={floor(to/8)-2*floor(to/16)}
.param w0={at+skew*(lead*(f0>n0)+(1-lead)*(n0>f0))} w1={at+skew*(lead*(f1>n1)+(1-lead)*(n1>f1))}
.param w2={at+skew*(lead*(f2>n2)+(1-lead)*(n2>f2))} w3={at+skew*(lead*(f3>n3)+(1-lead)*(n3>f3))}
vbit0 source0 0 pwl(0 {f0*vdd} {w0} {f0*vdd} {w0+50p} {n0*vdd})
rbit0 source0 t0 1k
vbit1 source1 0 pwl(0 {f1*vdd} {w1} {f1*vdd} {w1+50p} {n1*vdd})
rbit1 source1 t1 1k
vbit2 source2 0 pwl(0 {f2*vdd} {w2} {f2*vdd} {w2+50p} {n2*vdd})
rbit2 source2 t2 1k
vbit3 source3 0 pwl(0 {f3*vdd} {w3} {f3*vdd} {w3+50p} {n3*vdd})
rbit3 source3 t3 1k
.ends trim_source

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

* RING
xring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring

* PHASE BUFFERS
xbuffer0 r0p r0n ph0 trim0_0 trim0_1 trim0_2 trim0_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer1 r1p r1n ph1 trim1_0 trim1_1 trim1_2 trim1_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer2 r2p r2n ph2 trim2_0 trim2_1 trim2_2 trim2_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer3 r3p r3n ph3 trim3_0 trim3_1 trim3_2 trim3_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer4 r0n r0p ph4 trim4_0 trim4_1 trim4_2 trim4_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer5 r1n r1p ph5 trim5_0 trim5_1 trim5_2 trim5_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer6 r2n r2p ph6 trim6_0 trim6_1 trim6_2 trim6_3 vbn vtrim vdd vss qsp_phase_buffer
xbuffer7 r3n r3p ph7 trim7_0 trim7_1 trim7_2 trim7_3 vbn vtrim vdd vss qsp_phase_buffer

* TRIM CODES
xcode0 trim0_0 trim0_1 trim0_2 trim0_3 trim_source from={stepped ? reset : base} to={stepped ? reset-1 : base}
+ at={first} lead=1
xcode1 trim1_0 trim1_1 trim1_2 trim1_3 trim_source from={stepped ? reset : base+1} to={stepped ? reset-1 : base+1}
+ at={first+spacing} lead=0
xcode2 trim2_0 trim2_1 trim2_2 trim2_3 trim_source from={stepped ? reset-1 : base+2} to={stepped ? reset : base+2}
+ at={first+2*spacing} lead=1
xcode3 trim3_0 trim3_1 trim3_2 trim3_3 trim_source from={stepped ? reset-1 : base+3} to={stepped ? reset : base+3}
+ at={first+3*spacing} lead=0
xcode4 trim4_0 trim4_1 trim4_2 trim4_3 trim_source from={stepped ? reset : base+4} to={stepped ? reset-1 : base+4}
+ at={first+5*spacing} lead=1
xcode5 trim5_0 trim5_1 trim5_2 trim5_3 trim_source from={stepped ? reset : base+5} to={stepped ? reset-1 : base+5}
+ at={first+6*spacing} lead=0
xcode6 trim6_0 trim6_1 trim6_2 trim6_3 trim_source from={stepped ? reset-1 : base+6} to={stepped ? reset : base+6}
+ at={first+7*spacing} lead=1
xcode7 trim7_0 trim7_1 trim7_2 trim7_3 trim_source from={stepped ? reset-1 : base+7} to={stepped ? reset : base+7}
+ at={first+8*spacing} lead=0

* PHY, DIVIDER INPUTS AND MUX TAPS
* Each phase drives the PHY's 50 fF, a TSPC stage (the divider's on ph0, an equal dummy on the
* others) and its mux tap. Every select line is low, as between decisions.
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
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd vss qsp_mux
rsel0 sel0 vss 1k
rsel1 sel1 vss 1k
rsel2 sel2 vss 1k
rsel3 sel3 vss 1k
rsel4 sel4 vss 1k
rsel5 sel5 vss 1k
rsel6 sel6 vss 1k
rsel7 sel7 vss 1k

* START
* The ring starts mid-cycle with stage 2 switching and each TSPC stage from one state, so the
* operating point does not settle on the ring's balanced point.
.ic v(r0p)={vdd} v(r0n)={vctrl} v(r1p)={vdd} v(r1n)={vctrl} v(r2p)={vctrl} v(r2n)={vdd} v(r3p)={vctrl} v(r3n)={vdd}
.ic v(xdivider0.n3)={vdd} v(xdivider1.n3)={vdd} v(xdivider2.n3)={vdd} v(xdivider3.n3)={vdd}
.ic v(xdivider4.n3)={vdd} v(xdivider5.n3)={vdd} v(xdivider6.n3)={vdd} v(xdivider7.n3)={vdd}

.options method=trap klu
.control
set filetype=binary

* STATIC CODES
alterparam base=0
reset
tran $&ceiling $&static_stop 0 $&ceiling
write trimstep_low.raw v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
destroy all
alterparam base=8
reset
tran $&ceiling $&static_stop 0 $&ceiling
write trimstep_high.raw v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
destroy all

* CODE STEPS
alterparam stepped=1
reset
tran $&ceiling $&step_stop 0 $&ceiling
write trimstep_steps.raw v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
