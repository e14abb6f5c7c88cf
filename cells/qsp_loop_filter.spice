.subckt qsp_loop_filter vctrl vbp vdd vss
* Both caps return to vdd because the ring's swing is vdd - vctrl, so supply noise moves vctrl with it.
XC1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11 $ 11 plates of 1.82 pF make C1 = 20 pF
XC2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 m=1 $ C2 = 1 pF, C1/20
.ends qsp_loop_filter
