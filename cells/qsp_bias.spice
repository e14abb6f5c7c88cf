.subckt qsp_bias vctrl vbp vbn vcp vtrim band0 band1 band2 vdd vss

* BAND COMPLEMENTS
xbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* SEGMENT SWITCHES
* As in the stage: bias segments at their gates, diode segments at their sources.
xpassnc0 vctrl band0 vctrl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica bias gates, as in the stage
xpasspc0 vctrl bandb0 vctrl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullc0 vctrl0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassnc1 vctrl band1 vctrl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpasspc1 vctrl bandb1 vctrl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullc1 vctrl1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassnc2 vctrl band2 vctrl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpasspc2 vctrl bandb2 vctrl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullc2 vctrl2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassnp0 vbp band0 vbp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbp replica and pump bias segments, as in the stage
xpasspp0 vbp bandb0 vbp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullp0 vbp0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassnp1 vbp band1 vbp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpasspp1 vbp bandb1 vbp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullp1 vbp1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassnp2 vbp band2 vbp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpasspp2 vbp bandb2 vbp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullp2 vbp2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* The amplifier runs from its own resistor reference, so with no ring current the replica
* sits at vdd, the amplifier drives vbn up, and the bias cannot rest at zero current.
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, about 25 uA with the resistor
xresistor reference vss vss sky130_fd_pr__res_high_po w=0.35 l=47 $ about 48 kohm

* AMPLIFIER
* The stage tails on vbn set the dominant pole, so no compensation capacitor is needed.
xamptail common reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the reference
xampx mirror x common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the pair on at the window top
xampc vbn vctrl common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches ampx
xmirrorin mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain and a low offset
xmirrorout vbn mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mirrorin

* REPLICA HALF STAGE
* A full-size copy of one side of a stage, with the load gates on vctrl.
xdioder x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as in the stage
xbiasr x vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as in the stage
xdioder0 x x sdr0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the stage
xswitchdr0 sdr0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in the stage
xbiasr0 x vctrl0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the stage
xdioder1 x x sdr1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the stage
xswitchdr1 sdr1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in the stage
xbiasr1 x vctrl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the stage
xdioder2 x x sdr2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as in the stage
xswitchdr2 sdr2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in the stage
xbiasr2 x vctrl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as in the stage
xreplicain x vdd rcommon vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in the stage
xreplicaoff vdd vctrl rcommon vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in the stage, gate on the low level
xtailr rcommon vbn vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ as in the stage
xtailr0 rcommon vbn tr0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as in the stage
xswitchr0 tr0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in the stage
xtailr1 rcommon vbn tr1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ as in the stage
xswitchr1 tr1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in the stage
xtailr2 rcommon vbn tr2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ as in the stage
xswitchr2 tr2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in the stage

* VBP REPLICA
* Every device of a stage side is a stack of four in series. The leg carries about a fifth of the stage
* current at the same threshold voltages, so vbp tracks vctrl and 1/gm is near 11 kohm at the lock point.
xvdiode_a vdiode_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode_b vdiode_2 vbp vdiode_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode_c vdiode_3 vbp vdiode_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode_d vbp vbp vdiode_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias_a vbias_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias_b vbias_2 vbp vbias_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias_c vbias_3 vbp vbias_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias_d vbp vbp vbias_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode0_a vdiode0_1 vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvdiode0_b vdiode0_2 vbp0 vdiode0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvdiode0_c vdiode0_3 vbp0 vdiode0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvdiode0_d vbp vbp0 vdiode0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvbias0_a vbias0_1 vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvbias0_b vbias0_2 vbp0 vbias0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvbias0_c vbias0_3 vbp0 vbias0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvbias0_d vbp vbp0 vbias0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xvdiode1_a vdiode1_1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvdiode1_b vdiode1_2 vbp1 vdiode1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvdiode1_c vdiode1_3 vbp1 vdiode1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvdiode1_d vbp vbp1 vdiode1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvbias1_a vbias1_1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvbias1_b vbias1_2 vbp1 vbias1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvbias1_c vbias1_3 vbp1 vbias1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvbias1_d vbp vbp1 vbias1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xvdiode2_a vdiode2_1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode2_b vdiode2_2 vbp2 vdiode2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode2_c vdiode2_3 vbp2 vdiode2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvdiode2_d vbp vbp2 vdiode2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias2_a vbias2_1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias2_b vbias2_2 vbp2 vbias2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias2_c vbias2_3 vbp2 vbias2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbias2_d vbp vbp2 vbias2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvbpin vbp vdd vcommon vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of the stage's on device
xvtail_a vtail_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail_b vtail_2 vbn vtail_1 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail_c vtail_3 vbn vtail_2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail_d vcommon vbn vtail_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail0_a vtail0_1 vbn tv0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1 tail units
xvtail0_b vtail0_2 vbn vtail0_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1 tail units
xvtail0_c vtail0_3 vbn vtail0_2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1 tail units
xvtail0_d vcommon vbn vtail0_3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1 tail units
xswitchtv0 tv0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quarter current
xvtail1_a vtail1_1 vbn tv1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2 tail units
xvtail1_b vtail1_2 vbn vtail1_1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2 tail units
xvtail1_c vtail1_3 vbn vtail1_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2 tail units
xvtail1_d vcommon vbn vtail1_3 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2 tail units
xswitchtv1 tv1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter current
xvtail2_a vtail2_1 vbn tv2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail2_b vtail2_2 vbn vtail2_1 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail2_c vtail2_3 vbn vtail2_2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xvtail2_d vcommon vbn vtail2_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 4 tail units
xswitchtv2 tv2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter current

* TRIM REFERENCE
* A quarter of a stage's tail with its band segments, so the phase buffers' trim current follows the ring current.
xtrimtail vtrim vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ a quarter of the base tail
xtrimtail0 vtrim vbn ttrim0 vss sky130_fd_pr__nfet_01v8 w=0.425 l=0.3 ad=0.1233 as=0.1233 pd=1.43 ps=1.43 $ a quarter of the band0 segment
xtrimswitch0 ttrim0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quarter switch
xtrimtail1 vtrim vbn ttrim1 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.3 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ a quarter of the band1 segment
xtrimswitch1 ttrim1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter switch
xtrimtail2 vtrim vbn ttrim2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ a quarter of the band2 segment
xtrimswitch2 ttrim2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter switch
xtrimdiode vtrim vtrim vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about 32 uA in band 4, the buffers' unit current as before

* PUMP BIAS
* One bias half of the vbp replica feeds the diode with about 1/11 of a stage's tail current. An nfet_01v8
* W=0.8 L=2 on vcp carries 1/56 of one stage's tail current at tt, 1/65 at ss and -40 C, 1/50 at ff and 105 C.
xpump_a pump_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump_b pump_2 vbp pump_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump_c pump_3 vbp pump_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump_d vcp vbp pump_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump0_a pump0_1 vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xpump0_b pump0_2 vbp0 pump0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xpump0_c pump0_3 vbp0 pump0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xpump0_d vcp vbp0 pump0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 load units
xpump1_a pump1_1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xpump1_b pump1_2 vbp1 pump1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xpump1_c pump1_3 vbp1 pump1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xpump1_d vcp vbp1 pump1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 load units
xpump2_a pump2_1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump2_b pump2_2 vbp2 pump2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump2_c pump2_3 vbp2 pump2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xpump2_d vcp vbp2 pump2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 load units
xvcp vcp vcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long to match the pump mirrors
.ends qsp_bias
