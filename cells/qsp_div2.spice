.subckt qsp_div2 clk q qb vdd vss

* CLOCK INVERTER
XMc1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives four pass-gate and latch gates
XMc2 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ drives four pass-gate and latch gates

* MASTER LATCH
XMm1 qb clkb m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate, open while clk is low
XMm2 qb clk m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate, open while clk is low
XMm3 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMm4 m2 m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMm5 fm1 m2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overridden by the pass gate
XMm6 m1 clkb fm1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper holds while clk is high
XMm7 m1 clk fm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper holds while clk is high
XMm8 fm2 m2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overridden by the pass gate

* SLAVE LATCH
XMs1 m2 clk s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate, open while clk is high
XMs2 m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pass gate, open while clk is high
XMs3 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMs4 s2 s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMs5 fs1 s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overridden by the pass gate
XMs6 s1 clk fs1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper holds while clk is low
XMs7 s1 clkb fs2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper holds while clk is low
XMs8 fs2 s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overridden by the pass gate

* OUTPUTS
XMo1 q s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the next divider's clock input and the route
XMo2 q s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next divider's clock input and the route
XMo3 qb s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feeds the master input only
XMo4 qb s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feeds the master input only

* ROUTE LOAD
Cq q vss 5f
.ends qsp_div2
