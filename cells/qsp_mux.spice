.subckt qsp_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd vss

* SELECT LINES
* One-hot from the logic, all low between decisions.
xsel0_invn line0_n sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xsel0_invp line0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select
xline0n line0 line0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives three taps
xline0p line0 line0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives three taps
xsel1_invn line1_n sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1_invp line1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline1n line1 line1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline1p line1 line1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2_invn line2_n sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2_invp line2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline2n line2 line2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline2p line2 line2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3_invn line3_n sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3_invp line3_n sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline3n line3 line3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline3p line3 line3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4_invn line4_n sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel4_invp line4_n sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline4n line4 line4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline4p line4 line4_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel5_invn line5_n sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel5_invp line5_n sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline5n line5 line5_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline5p line5 line5_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel6_invn line6_n sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel6_invp line6_n sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline6n line6 line6_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline6p line6 line6_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel7_invn line7_n sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel7_invp line7_n sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xline7n line7 line7_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline7p line7 line7_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAPS
* Every phase drives one NAND tap in each selector, selected or not, so its load never changes.
* A wide enable pfet holds an idle tap hard, so idle phases barely reach the combiner.
* Taps are numbered by decoder line, so the three taps that a line selects sit in the same stack
* position of identical combiners and their delays match.
* a line 0, phase 7
xa0_dp a0 ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa0_ep a0 line0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa0_dn a0 ph7 a0_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa0_en a0_mid line0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 1, phase 0
xa1_dp a1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa1_ep a1 line1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa1_dn a1 ph0 a1_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa1_en a1_mid line1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 2, phase 1
xa2_dp a2 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa2_ep a2 line2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa2_dn a2 ph1 a2_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa2_en a2_mid line2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 3, phase 2
xa3_dp a3 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa3_ep a3 line3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa3_dn a3 ph2 a3_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa3_en a3_mid line3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 4, phase 3
xa4_dp a4 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa4_ep a4 line4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa4_dn a4 ph3 a4_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa4_en a4_mid line4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 5, phase 4
xa5_dp a5 ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa5_ep a5 line5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa5_dn a5 ph4 a5_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa5_en a5_mid line5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 6, phase 5
xa6_dp a6 ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa6_ep a6 line6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa6_dn a6 ph5 a6_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa6_en a6_mid line6 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* a line 7, phase 6
xa7_dp a7 ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xa7_ep a7 line7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xa7_dn a7 ph6 a7_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xa7_en a7_mid line7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 0, phase 0
xb0_dp b0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb0_ep b0 line0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb0_dn b0 ph0 b0_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb0_en b0_mid line0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 1, phase 1
xb1_dp b1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb1_ep b1 line1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb1_dn b1 ph1 b1_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb1_en b1_mid line1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 2, phase 2
xb2_dp b2 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb2_ep b2 line2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb2_dn b2 ph2 b2_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb2_en b2_mid line2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 3, phase 3
xb3_dp b3 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb3_ep b3 line3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb3_dn b3 ph3 b3_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb3_en b3_mid line3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 4, phase 4
xb4_dp b4 ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb4_ep b4 line4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb4_dn b4 ph4 b4_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb4_en b4_mid line4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 5, phase 5
xb5_dp b5 ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb5_ep b5 line5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb5_dn b5 ph5 b5_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb5_en b5_mid line5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 6, phase 6
xb6_dp b6 ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb6_ep b6 line6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb6_dn b6 ph6 b6_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb6_en b6_mid line6 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* b line 7, phase 7
xb7_dp b7 ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xb7_ep b7 line7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xb7_dn b7 ph7 b7_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xb7_en b7_mid line7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 0, phase 1
xc0_dp c0 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc0_ep c0 line0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc0_dn c0 ph1 c0_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc0_en c0_mid line0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 1, phase 2
xc1_dp c1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc1_ep c1 line1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc1_dn c1 ph2 c1_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc1_en c1_mid line1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 2, phase 3
xc2_dp c2 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc2_ep c2 line2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc2_dn c2 ph3 c2_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc2_en c2_mid line2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 3, phase 4
xc3_dp c3 ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc3_ep c3 line3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc3_dn c3 ph4 c3_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc3_en c3_mid line3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 4, phase 5
xc4_dp c4 ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc4_ep c4 line4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc4_dn c4 ph5 c4_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc4_en c4_mid line4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 5, phase 6
xc5_dp c5 ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc5_ep c5 line5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc5_dn c5 ph6 c5_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc5_en c5_mid line5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 6, phase 7
xc6_dp c6 ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc6_ep c6 line6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc6_dn c6 ph7 c6_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc6_en c6_mid line6 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge
* c line 7, phase 0
xc7_dp c7 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling phase edge, keeps the duty cycle
xc7_ep c7 line7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds an idle tap firmly high
xc7_dn c7 ph0 c7_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, matched
xc7_en c7_mid line7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with the rising edge

* COMBINERS
* Only rising edges set the pulse widths, so the devices that carry them are widest (the current
* spread falls as 1/W). The falling path must stay fast as well: a late falling edge on pb re-arms
* the generator only just before pa rises, which gave runt pulses at ss_1v71_105c.
* a group 0
xa_group0_p0 a_group0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group0_p1 a_group0 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group0_p2 a_group0 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group0_p3 a_group0 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group0_n0 a_group0 a0 a_group0_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group0_n1 a_group0_s1 a1 a_group0_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group0_n2 a_group0_s2 a2 a_group0_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group0_n3 a_group0_s3 a3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* a group 1
xa_group1_p0 a_group1 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group1_p1 a_group1 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group1_p2 a_group1 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group1_p3 a_group1 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xa_group1_n0 a_group1 a4 a_group1_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group1_n1 a_group1_s1 a5 a_group1_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group1_n2 a_group1_s2 a6 a_group1_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xa_group1_n3 a_group1_s3 a7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* a join
xa_join_p0 a_join_mid a_group0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xa_join_p1 a_join a_group1 a_join_mid vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xa_join_n0 a_join a_group0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
xa_join_n1 a_join a_group1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
cjoin_a a_join vss 5f
xdrive_an pa a_join vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ falling phase edge, keeps the duty cycle
xdrive_ap pa a_join vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ rising phase edge into the generator, matched
cpa pa vss 5f
* b group 0
xb_group0_p0 b_group0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group0_p1 b_group0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group0_p2 b_group0 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group0_p3 b_group0 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group0_n0 b_group0 b0 b_group0_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group0_n1 b_group0_s1 b1 b_group0_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group0_n2 b_group0_s2 b2 b_group0_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group0_n3 b_group0_s3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* b group 1
xb_group1_p0 b_group1 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group1_p1 b_group1 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group1_p2 b_group1 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group1_p3 b_group1 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xb_group1_n0 b_group1 b4 b_group1_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group1_n1 b_group1_s1 b5 b_group1_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group1_n2 b_group1_s2 b6 b_group1_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xb_group1_n3 b_group1_s3 b7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* b join
xb_join_p0 b_join_mid b_group0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xb_join_p1 b_join b_group1 b_join_mid vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xb_join_n0 b_join b_group0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
xb_join_n1 b_join b_group1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
cjoin_b b_join vss 5f
xdrive_bn pb b_join vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ falling phase edge, keeps the duty cycle
xdrive_bp pb b_join vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ rising phase edge into the generator, matched
cpb pb vss 5f
* c group 0
xc_group0_p0 c_group0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group0_p1 c_group0 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group0_p2 c_group0 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group0_p3 c_group0 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group0_n0 c_group0 c0 c_group0_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group0_n1 c_group0_s1 c1 c_group0_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group0_n2 c_group0_s2 c2 c_group0_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group0_n3 c_group0_s3 c3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* c group 1
xc_group1_p0 c_group1 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group1_p1 c_group1 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group1_p2 c_group1 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group1_p3 c_group1 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising phase edge, matched
xc_group1_n0 c_group1 c4 c_group1_s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group1_n1 c_group1_s1 c5 c_group1_s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group1_n2 c_group1_s2 c6 c_group1_s3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
xc_group1_n3 c_group1_s3 c7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling phase edge, keeps the duty cycle
* c join
xc_join_p0 c_join_mid c_group0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xc_join_p1 c_join c_group1 c_join_mid vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ falling phase edge, keeps the duty cycle
xc_join_n0 c_join c_group0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
xc_join_n1 c_join c_group1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rising phase edge, matched
cjoin_c c_join vss 5f
xdrive_cn pc c_join vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ falling phase edge, keeps the duty cycle
xdrive_cp pc c_join vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ rising phase edge into the generator, matched
cpc pc vss 5f
.ends qsp_mux
