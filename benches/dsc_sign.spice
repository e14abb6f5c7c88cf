* dsc sign bench

* CORNER AND CELLS
* Write the corner's model header and the leaf cells to build/header.spice and build/cells.spice
* first (make decks). The header sets vdd.
.include ../build/header.spice
.include ../build/cells.spice
.include lib/drivers.spice

* PARAMETERS
* benches/dsc_sign.py sets the skew of ph1 (T1-T2 is twice the skew) and the offset code (bit 7
* the sign) for each decision.
.param skew=2.5p code=0

* TIMING
* cal_clk follows a ph0 edge by the divider and the sequencer's flop (lag), and the controls follow
* cal_clk. Reset is cut to one output period, since reset holds both caps at one level from the
* operating point on. The 16 + 16 periods of integration are the sequencer's, and so are the latch
* clock, on the falling cal_clk edge half a cal_clk period after the run ends, and the read of cmp
* on the next rising edge.
.param period=1.25n first=0.5n lag=0.45n edge=60p rise=100p
.param start={first+lag}
.param run={start+period}
.param swap={run+16*period}
.param stop={run+32*period}
.param latch={stop+8*period}
.param read={latch+8*period}

vsupply vdd 0 {vdd}

* PHASES
* ph0 to ph2 run 45 degrees apart with ph1 moved by skew; the other five phases are held low.
vph0 ph0_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
xph0 ph0_src ph0 vdd 0 bench_phase_driver
vph1 ph1_src 0 pulse(0 {vdd} {first+period/8+skew} {edge} {edge} {period/2-edge} {period})
xph1 ph1_src ph1 vdd 0 bench_phase_driver
vph2 ph2_src 0 pulse(0 {vdd} {first+2*period/8} {edge} {edge} {period/2-edge} {period})
xph2 ph2_src ph2 vdd 0 bench_phase_driver
rph3 0 ph3 1k
rph4 0 ph4 1k
rph5 0 ph5 1k
rph6 0 ph6 1k
rph7 0 ph7 1k
* phase output routes
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f

* CONTROLS
* The sequencer's lines come through a logic gate's edge; sel1 picks triple (0, 1, 2) from start
* to the latch clock, and the other selects are held low through a logic output's resistance.
vdsc_reset dsc_reset_src 0 pwl(0 {vdd} {run} {vdd} {run+rise} 0)
xdsc_reset dsc_reset_src dsc_reset vdd 0 bench_driver
vdsc_run dsc_run_src 0 pwl(0 0 {run} 0 {run+rise} {vdd} {stop} {vdd} {stop+rise} 0)
xdsc_run dsc_run_src dsc_run vdd 0 bench_driver
vdsc_swap dsc_swap_src 0 pwl(0 0 {swap} 0 {swap+rise} {vdd})
xdsc_swap dsc_swap_src dsc_swap vdd 0 bench_driver
vcmp_clk cmp_clk_src 0 pwl(0 0 {latch} 0 {latch+rise} {vdd})
xcmp_clk cmp_clk_src cmp_clk vdd 0 bench_driver
vsel1 sel1_src 0 pwl(0 0 {start} 0 {start+rise} {vdd} {latch} {vdd} {latch+rise} 0)
xsel1 sel1_src sel1 vdd 0 bench_driver
rsel0 0 sel0 1k
rsel2 0 sel2 1k
rsel3 0 sel3 1k
rsel4 0 sel4 1k
rsel5 0 sel5 1k
rsel6 0 sel6 1k
rsel7 0 sel7 1k

* OFFSET CODE
voffset0 offset0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
voffset1 offset1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
voffset2 offset2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
voffset3 offset3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
voffset4 offset4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
voffset5 offset5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
voffset6 offset6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
voffset7 offset7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
roffset0 offset0_src offset0 1k
roffset1 offset1_src offset1 1k
roffset2 offset2_src offset2 1k
roffset3 offset3_src offset3 1k
roffset4 offset4_src offset4 1k
roffset5 offset5_src offset5 1k
roffset6 offset6_src offset6 1k
roffset7 offset7_src offset7 1k

* SENSING PATH
* The drawn comparator's loads are resistors in series, whose inner nodes leave the operating point
* singular at its first step; a nodeset at the loads' level avoids it.
.nodeset v(xcomparator.pre_p)={vdd-0.4} v(xcomparator.pre_n)={vdd-0.4}
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd 0 qsp_mux
xdsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb vdd 0 qsp_dsc
xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator

* LOGIC INPUT ON cmp
xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RUN
* The DSC integrates 156 ps pulses, so the step ceiling is 5 ps.
.save v(va) v(vb) v(cmp) v(cmp_clk)
.tran 5p {read+0.2n}
.control
run
write dsc_sign.raw v(va) v(vb) v(cmp) v(cmp_clk)
.endc
.end
