.subckt qsp_pfd ref fb preset up upb dn dnb vdd vss

* UP LATCH
XMu1 pu ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges yu while ref is low, off the reset path
XMu2 yu rst pu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the precharge while in reset
XMu3 yu rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast pull-down, keeps this edge out of the pulse spread
XMu4 qbu yu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast clear edge, so a late-settling latch does not skew the widths
XMu5 qbu ref nu vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets up on the ref edge, wide so qbu settles well before reset
XMu6 nu yu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked with the clock device

* DOWN LATCH
XMd1 pd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up latch
XMd2 yd rst pd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up latch
XMd3 yd rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the up latch
XMd4 qbd yd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the up latch
XMd5 qbd fb nd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up latch
XMd6 nd yd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up latch

* RESET
* The reset pulse is set mostly by pull-up edges with full gate drive (au, ad, rst and the latch
* outputs), because these spread much less over the corners than pull-down edges or stacked pull-ups.
* The pull-downs in the loop are kept strong so they add little.
XMr1 rstb au na1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast stacked pull-down
XMr2 na1 ad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast stacked pull-down
XMr3 rstb ad na2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ swapped stack, equal load on au and ad
XMr4 na2 au vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ swapped stack, equal load on au and ad
XMr5 rstb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds reset in preset, static
XMr6 pp preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ blocks the release path in preset
XMr7 rstb au pp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases reset once either latch clears
XMr8 rstb ad pp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases reset once either latch clears
XMr9 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets most of the reset pulse width, 155 to 240 ps over the corners
XMr10 rst rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends reset

* UP OUTPUTS
XMo1 au qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rising edge into the reset detector
XMo2 au qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls with bu, keeps upb complementary to up
XMo3 qbu vss bu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matches the inverter delay to up
XMo4 qbu vdd bu vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pass gate matches the inverter delay to up
XMo5 up bu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two pump switch gates, their balancing dummies and the route
XMo6 up bu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives two pump switch gates, their balancing dummies and the route
XMo7 upb au vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two pump switch gates, their balancing dummies and the route
XMo8 upb au vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives two pump switch gates, their balancing dummies and the route

* DOWN OUTPUTS
XMo9 ad qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the up outputs
XMo10 ad qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up outputs
XMo11 qbd vss bd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up outputs
XMo12 qbd vdd bd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of the up outputs
XMo13 dn bd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up outputs
XMo14 dn bd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the up outputs
XMo15 dnb ad vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up outputs
XMo16 dnb ad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the up outputs

* ROUTE LOADS
Cup up vss 5f
Cupb upb vss 5f
Cdn dn vss 5f
Cdnb dnb vss 5f
.ends qsp_pfd
