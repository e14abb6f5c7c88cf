.subckt qsp_preset preset vctrl vdd vss
* Every width and resistor count is twice that of the preset for 20 pF, so that it settles C1 = 40 pF
* as fast; the times, resistances and leakage below are that preset's measured figures scaled by two.

* SWITCH DRIVE
XMi1 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the 1.6 pF top switch gate within about 3 ns
XMi2 presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 1.6 pF top switch gate within about 3 ns
XMi3 presetd presetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the bottom switch gate off the preset input
XMi4 presetd presetb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the bottom switch gate off the preset input

* OUTPUT SWITCH
* vctrl is cut from the divider before the leg switches open. They open one after the other, and
* the leg still on would otherwise pull vctrl by tens of mV in the gap.
XMo1 presetn preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the output switch opens first
XMo2 presetn preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the output switch opens first
XMo3 vctrl preset mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 ad=58 as=58 pd=400.58 ps=400.58 $ about 30 ohm at ss and the window centre, small beside the divider
XMo4 vctrl presetn mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 ad=58 as=58 pd=400.58 ps=400.58 $ cancels most of the nfet's injected charge

* SUPPLY SWITCHES
XMs1 top presetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=340 ad=98.6 as=98.6 pd=680.58 ps=680.58 $ long channel keeps the off leakage into vctrl under 2 nA when hot, 0.05 mV/us on C1
XMs2 bottom presetd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 ad=29 as=29 pd=200.58 ps=200.58 $ long channel as the top switch, its resistance in the ratio of the legs

* DIVIDER
* The centre is vdd * mtop / (mtop + mbottom) for equal unit resistors, so the ratio is set by the two counts.
XRt mid top vss sky130_fd_pr__res_high_po W=0.5 L=33 m=66 $ mtop, 22.8 kohm units, 0.44 centre of the oscillator window
XRb mid bottom vss sky130_fd_pr__res_high_po W=0.5 L=33 m=84 $ mbottom, 152 ohm with mtop, plus the output switch, sets about 7 ns on C1
.ends qsp_preset
