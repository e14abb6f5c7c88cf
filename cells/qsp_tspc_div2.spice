.subckt qsp_tspc_div2 clk q vdd vss

* INPUT STAGE
XM1 a n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback from the output stage
XM2 n1 clk a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock gate, also the dummy load on ph1 to ph7
XM3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* PRECHARGE STAGE
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock gate
XM5 n2 n1 b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluates n2 within half a 2.1 GHz cycle at ss
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock gate

* OUTPUT STAGE
XM7 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets n3 while the clock is high
XM8 n3 clk c vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock gate
XM9 c n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked with the clock device

* BUFFER
XM10 q n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the first static divider
XM11 q n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the first static divider
.ends qsp_tspc_div2
