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

* LOADS
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units of 0.42 um, sets 156 ps in band 3; L=0.5 is the longest that still does
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xdiodep0 outp outp sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band0 segment, 1 unit
xbiasp0 outp vbp sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the diode, symmetric load
xswitchp0 sp0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 20 mV
xdiodep1 outp outp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ band1 segment, 2 units
xbiasp1 outp vbp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the diode, symmetric load
xswitchp1 sp1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 20 mV
xdiodep2 outp outp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ band2 segment, 4 units
xbiasp2 outp vbp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xswitchp2 sp2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drop under 20 mV
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units of 0.42 um, sets 156 ps in band 3; L=0.5 is the longest that still does
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xdioden0 outn outn sn0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ band0 segment, 1 unit
xbiasn0 outn vbp sn0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the diode, symmetric load
xswitchn0 sn0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 20 mV
xdioden1 outn outn sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ band1 segment, 2 units
xbiasn1 outn vbp sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the diode, symmetric load
xswitchn1 sn1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 20 mV
xdioden2 outn outn sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ band2 segment, 4 units
xbiasn2 outn vbp sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the diode, symmetric load
xswitchn2 sn2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drop under 20 mV

* WIRE LOAD
cwirep outp vss 10f
cwiren outn vss 10f
.ends qsp_delay
