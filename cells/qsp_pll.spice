.subckt qsp_pll ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb cal_clk band0 band1 band2 preset
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3 trim7_0 trim7_1 trim7_2 trim7_3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 dsc_reset dsc_run dsc_swap cmp_clk
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 cmp vdd vss

* LOOP
xpfd ref fb preset vcp up upb dn dnb vdd vss qsp_pfd
* The ring speeds up as vctrl falls, so the detector's up output drives the
* pump's lowering side and dn its raising side.
xcp dn dnb up upb vcp vctrl vbp vdd vss qsp_cp
xfilter vctrl vbp vdd vss qsp_loop_filter
xpreset preset vctrl vdd vss qsp_preset
xring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring

* PHASE BUFFERS
xbuf0 r0p r0n ph0 trim0_0 trim0_1 trim0_2 trim0_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf1 r1p r1n ph1 trim1_0 trim1_1 trim1_2 trim1_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf2 r2p r2n ph2 trim2_0 trim2_1 trim2_2 trim2_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf3 r3p r3n ph3 trim3_0 trim3_1 trim3_2 trim3_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf4 r0n r0p ph4 trim4_0 trim4_1 trim4_2 trim4_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf5 r1n r1p ph5 trim5_0 trim5_1 trim5_2 trim5_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf6 r2n r2p ph6 trim6_0 trim6_1 trim6_2 trim6_3 vbn vtrim vdd vss qsp_phase_buffer
xbuf7 r3n r3p ph7 trim7_0 trim7_1 trim7_2 trim7_3 vbn vtrim vdd vss qsp_phase_buffer

* DIVIDER AND ITS DUMMIES
* ph1 to ph7 each drive an idle divider input so every phase sees the same load.
xdivider ph0 fb cal_clk vdd vss qsp_divider
xdummy1 ph1 dummy1 vdd vss qsp_tspc_div2
xdummy2 ph2 dummy2 vdd vss qsp_tspc_div2
xdummy3 ph3 dummy3 vdd vss qsp_tspc_div2
xdummy4 ph4 dummy4 vdd vss qsp_tspc_div2
xdummy5 ph5 dummy5 vdd vss qsp_tspc_div2
xdummy6 ph6 dummy6 vdd vss qsp_tspc_div2
xdummy7 ph7 dummy7 vdd vss qsp_tspc_div2

* SENSING
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd vss qsp_mux
xdsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb vdd vss qsp_dsc
xcomparator va vb cmp_clk cmp vdd vss qsp_comparator
.ends qsp_pll
