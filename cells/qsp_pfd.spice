.subckt qsp_pfd ref fb preset vcp up upb dn dnb vdd vss

* UP LATCH
XMu1 pu ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges yu while ref is low, off the reset path
XMu2 yu rst pu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the precharge while in reset
XMu3 yu rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast pull-down on a light rst load
XMu4 qbu yu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast clear edge, so a late-settling latch does not skew the widths
XMu5 qbu ref nu vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets up on the ref edge, wide so qbu settles well before reset
XMu6 nu yu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked with the clock device

* DOWN LATCH
XMd1 pd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up latch
XMd2 yd rst pd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up latch
XMd3 yd rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the up latch
XMd4 qbd yd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the up latch
XMd5 qbd fb nd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up latch
XMd6 nd yd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up latch

* RESET DELAY BIAS
* One pump unit on vcp carries about 2.2 uA at the lock point at every corner, because the band
* trim scales the bias generator's pump leg with the ring. A copy of it starves the reset detector,
* so part of the reset pulse stays fixed where gate delays spread by 1.7 over the corners.
XMb1 pb vcp vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one pump unit
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pump's mirror input
XMb3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 35 uA, a dense diode keeps the starving device small
XMb4 nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ high current density, so the starving device adds little to rstb
XMb5 vss nb vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.9 pF holds nb while the detector's source node falls

* RESET
XMr1 rstb nb ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 7 times the diode, about 50 to 70 ps of the pulse at every corner
XMr2 ns au na1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, the starving device limits the current
XMr3 na1 ad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch
XMr4 ns ad na2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swapped stack, equal load on au and ad
XMr5 na2 au vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swapped stack, equal load on au and ad
XMr6 rstb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds reset in preset, static
XMr7 pp preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ blocks the release path in preset
XMr8 rstb au pp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases reset once either latch clears
XMr9 rstb ad pp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases reset once either latch clears
XMr10 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast reset edge into both latches
XMr11 rst rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends reset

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
