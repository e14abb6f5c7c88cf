.subckt qsp_delay inp inn outp outn vbn vbp band0 band1 band2 vdd vss

* BAND COMPLEMENTS
xbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* INPUT PAIR
xinp outn inp common vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for speed, W=6 steers the fastest band's tail
xinn outp inn common vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for speed, W=6 steers the fastest band's tail

* TAIL
xtail common vbn vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 units of 1.7 um, vbn near 0.8 V; twice minimum length against flicker
xtail0 common vbn t0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ band0 segment, 1 unit
xswitch0 t0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drop under 15 mV
xtail1 common vbn t1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ band1 segment, 2 units
xswitch1 t1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drop under 15 mV
xtail2 common vbn t2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ band2 segment, 4 units
xswitch2 t2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drop under 15 mV

* SEGMENT SWITCHES
* A bias segment is switched at its gate, which is pulled to vdd when off. A diode segment keeps its
* gate on the output and is switched at its source, because a switch in the diode's gate lags and clips
* the gate's swing. An off diode's source settles a threshold above the output's low level and draws
* only leakage.
xpassn0 vbp band0 vbp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp, minimum size
xpassp0 vbp bandb0 vbp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp at the window top, minimum size
xpull0 vbp0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an off segment's gate at vdd
xpassn1 vbp band1 vbp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp1 vbp bandb1 vbp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1 vbp1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn2 vbp band2 vbp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp2 vbp bandb2 vbp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 vbp2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOADS
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units of 0.42 um, sets 156 ps in band 3; L=0.5 is the longest that still does
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xdiodep0 outp outp sdp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band0 segment, 1 unit
xswitchdp0 sdp0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um a unit, under 25 mV of drop at the lock points
xbiasp0 outp vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the diode, symmetric load
xdiodep1 outp outp sdp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ band1 segment, 2 units
xswitchdp1 sdp1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um a unit, under 25 mV of drop at the lock points
xbiasp1 outp vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the diode, symmetric load
xdiodep2 outp outp sdp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ band2 segment, 4 units
xswitchdp2 sdp2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 um a unit, under 25 mV of drop at the lock points
xbiasp2 outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units of 0.42 um, sets 156 ps in band 3; L=0.5 is the longest that still does
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xdioden0 outn outn sdn0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band0 segment, 1 unit
xswitchdn0 sdn0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as on outp
xbiasn0 outn vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the diode, symmetric load
xdioden1 outn outn sdn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ band1 segment, 2 units
xswitchdn1 sdn1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as on outp
xbiasn1 outn vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the diode, symmetric load
xdioden2 outn outn sdn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ band2 segment, 4 units
xswitchdn2 sdn2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as on outp
xbiasn2 outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load

* WIRE LOAD
cwirep outp vss 10f
cwiren outn vss 10f
.ends qsp_delay
