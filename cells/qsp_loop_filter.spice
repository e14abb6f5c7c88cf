.subckt qsp_loop_filter vctrl vbp vdd vss
* Both caps return to vdd because the ring's swing is vdd - vctrl, so supply noise moves vctrl with it.
XC1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=22 $ 22 plates of 1.82 pF make C1 = 40 pF, which with 3 integral and 8 proportional units keeps the damping at 1.35 or more
XC2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1 $ 0.2 pF, which with 0.2 pF of bias and ring gates on vbp keeps the ripple pole 5 times above the bandwidth
.ends qsp_loop_filter
