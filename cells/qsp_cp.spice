.subckt qsp_cp up upb dn dnb vcp vctrl vbp vdd vss

* PUMP CURRENTS
* One unit is an nfet_01v8 W=0.8 L=2 on vcp, about 1/56 of a stage tail current (2.1 uA at the
* typical lock point). Near lock both PFD outputs run about the reset pulse, and a unit delivers
* about 2.2 uA of integral and 1.8 to 2.1 uA of proportional charge per unit of phase error; wide
* pulses get less, so the counts come from the loop model fitted on the charge at lock. 3 integral
* units on C1 = 40 pF and 8 proportional units hold the reference over the bandwidth between 20
* and 29 and the peaking under 0.85 dB at the three corners and at every crossing of supply and
* temperature, with both references. Two integral units would keep C1 at 20 pF, but they narrow
* the window where up and down match to 60 mV at ss, 75 MHz.
.param mint=3 mprop=8

* AMPLIFIER BIAS
XMb1 ga vcp vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one unit for the amplifier tails
XMb2 ga ga vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail mirror input

* INTEGRAL PUMP REFERENCE
XMi1 gi vcp vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m={mint} $ mint units set the integral current
XMi2 gi gi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mint} $ source mirror input, low saturation voltage

* INTEGRAL PUMP SOURCES AND SINKS
XMi3 si gi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mint} $ up current
XMi4 sri gi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mint} $ replica of the up current
XMi5 ni nbi vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mint} $ down current, wide for a low gate voltage
XMi6 nri nbi vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mint} $ replica of the down current

* INTEGRAL PUMP SWITCHES
XMi7 si upb vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers the up current to the output
XMi8 si up di vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers it to the dummy node when idle
XMi9 vctrl dn ni vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers the down current to the output
XMi10 di dnb ni vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers it to the dummy node when idle
XMi11 sri vss ri vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, copies the switch drop
XMi12 ri vdd nri vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, copies the switch drop

* INTEGRAL PUMP REPLICA AMPLIFIER
XMi13 ti ga vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XMi14 xi ri ti vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair on up to the window top
XMi15 nbi vctrl ti vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair on up to the window top
XMi16 xi xi vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low offset
XMi17 nbi xi vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low offset
XCi nbi ri sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF Miller cap, output steps settle without ringing

* INTEGRAL PUMP DUMMY BUFFER
XMi18 tdi ga vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail, enough for the idle mismatch
XMi19 xdi vctrl tdi vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair on up to the window top
XMi20 di di tdi vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower holds the dummy node at the output
XMi21 xdi xdi vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low offset
XMi22 di xdi vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low offset

* PROPORTIONAL PUMP REFERENCE
XMp1 gp vcp vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m={mprop} $ mprop units set the proportional current
XMp2 gp gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mprop} $ as the integral pump

* PROPORTIONAL PUMP SOURCES AND SINKS
XMp3 sp gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mprop} $ as the integral pump
XMp4 srp gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={mprop} $ as the integral pump
XMp5 np nbp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mprop} $ as the integral pump
XMp6 nrp nbp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mprop} $ as the integral pump

* PROPORTIONAL PUMP SWITCHES
XMp7 sp upb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp8 sp up dp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp9 vbp dn np vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp10 dp dnb np vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp11 srp vss rp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp12 rp vdd nrp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump

* PROPORTIONAL PUMP REPLICA AMPLIFIER
XMp13 tp ga vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the integral pump
XMp14 xp rp tp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the integral pump
XMp15 nbp vbp tp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the integral pump
XMp16 xp xp vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp17 nbp xp vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XCp nbp rp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as the integral pump

* PROPORTIONAL PUMP DUMMY BUFFER
XMp18 tdp ga vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the integral pump
XMp19 xdp vbp tdp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the integral pump
XMp20 dp dp tdp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the integral pump
XMp21 xdp xdp vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump
XMp22 dp xdp vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the integral pump

* SWITCH LINE DUMMIES
* Each control line also carries a small gate of the other device type, so the PFD sees up and dn loaded
* alike and keeps their pulse widths equal; the widths were trimmed for zero width offset at typical.
XMy1 vss up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balances up against dn
XMy2 vss upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balances upb against dnb
XMy3 vdd dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balances dn against up
XMy4 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balances dnb against upb
.ends qsp_cp
