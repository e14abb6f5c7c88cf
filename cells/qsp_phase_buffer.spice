.subckt qsp_phase_buffer inp inn out trim0 trim1 trim2 trim3 vbn vtrim vdd vss

* INPUT PAIR
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring tail length, about 30 uA at the tt lock point
xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed ring load
xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed ring load

* DIFFERENTIAL TO CMOS
xloadp xp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, small swing keeps the pair fast
xloadn xn xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, matches xloadp
xpullup conv xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x mirror, sources the rising edge
xcross xm xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 mirror into the nmos diode
xmirror xm xm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode for the falling edge
xpulldown conv xm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x mirror, sinks the falling edge
xsqp sq conv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the mirror output
xsqn sq conv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the mirror output

* STARVED STAGES
* Two nmos-starved inverters in series give both edges one trimmed ramp each, so no pmos bias branch is needed.
xs1p s1 sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rising edge
xs1n s1 sq s1t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xs1s s1t ng vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ sets 2.7 ps per lsb, source on the rail keeps kickback off ng
xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rising edge, light ramp load
xs2n s2 s1 s2t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xs2s s2t ng vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ matches xs1s

* OUTPUT DRIVER
xd1p dr s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the ramp
xd1n dr s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the ramp
xd3p db dr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3
xd3n db dr vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3
xd2p out db vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 70 ps edges into 80 fF
xd2n out db vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 70 ps edges into 80 fF
croute out vss 20f

* DAC
xbase ub vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ code 0 current, built of units so the ratio holds at every corner
xwb ub vss nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ always on, matches the unit switches
xu0 u0 vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ one lsb
xu1 u1 vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ two lsb
xu2 u2 vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ four lsb
xu3 u3 vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ eight lsb
xw0 u0 trimb0 nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ steers the unit to the diode
xv0 u0 trim0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ steers the unit away, holds its drain near nd
xw1 u1 trimb1 nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers the unit to the diode
xv1 u1 trim1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers the unit away, holds its drain near nd
xw2 u2 trimb2 nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers the unit to the diode
xv2 u2 trim2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers the unit away, holds its drain near nd
xw3 u3 trimb3 nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers the unit to the diode
xv3 u3 trim3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers the unit away, holds its drain near nd
xdiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same length as the starve transistors, so the ratio holds at every corner

* BIT INVERTERS
xip0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xip1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xip2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xip3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* CODE FILTER
* Two poles of about 4 ns on the starve bias spread a code change over about 30 ns, so 300 ps of skew between the bits moves an edge by about half an lsb at most. Latching the bits instead would need a clock between the buffer's edges and four flops in every buffer.
xc1 vss nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 300 fF, 4 ns pole with the diode
xr2 nd ng vss sky130_fd_pr__res_xhigh_po w=0.35 l=9 $ 60 kohm, 4 ns second pole
xc2 vss ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, holds ng against kickback
.ends qsp_phase_buffer
