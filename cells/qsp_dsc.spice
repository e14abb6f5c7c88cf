.subckt qsp_dsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb vdd vss

* CONTROL BUFFERS
* Each generator gate has its own enable, so no shared net sees both pulses' edges.
xrun_invn run_n dsc_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
xrun_invp run_n dsc_run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xrun1_bufn run1 run_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
xrun1_bufp run1 run_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xrun2_bufn run2 run_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
xrun2_bufp run2 run_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xrun3_bufn run3 run_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
xrun3_bufp run3 run_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xreset_invn reset_n dsc_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
xreset_invp reset_n dsc_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xreset_bufn reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control
xreset_bufp reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static control

* UP/DOWN GENERATOR
* The dummy gate takes pa delayed, so it switches on pc's rising edge as the others do on theirs.
xpa_invn pa_n pa vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, wide for matching
xpa_invp pa_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ re-arms the gate well before the next pulse
xpa_againn pa_late pa_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on every inverted phase
xpa_againp pa_late pa_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal load on every inverted phase
xpb_invn pb_n pb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, wide for matching
xpb_invp pb_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ re-arms the gate well before the next pulse
xpb_againn pb_late pb_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on every inverted phase
xpb_againp pb_late pb_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal load on every inverted phase
xpc_invn pc_n pc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, wide for matching
xpc_invp pc_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ re-arms the gate well before the next pulse
xpc_againn pc_late pc_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on every inverted phase
xpc_againp pc_late pc_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal load on every inverted phase
* gate 1
xgate1_pa pulse1_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores between pulses
xgate1_pb pulse1_n pb_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse end edge, wide for matching
xgate1_pr pulse1_n run1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static enable
xgate1_na pulse1_n pa gate1_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse start edge, wide for matching
xgate1_nb gate1_s1 pb_n gate1_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xgate1_nr gate1_s2 run1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xpulse1_bufn pulse1 pulse1_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ both edges set the width, wide for matching
xpulse1_bufp pulse1 pulse1_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ both edges set the width, wide for matching
* gate 2
xgate2_pa pulse2_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores between pulses
xgate2_pb pulse2_n pc_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse end edge, wide for matching
xgate2_pr pulse2_n run2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static enable
xgate2_na pulse2_n pb gate2_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse start edge, wide for matching
xgate2_nb gate2_s1 pc_n gate2_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xgate2_nr gate2_s2 run2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xpulse2_bufn pulse2 pulse2_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ both edges set the width, wide for matching
xpulse2_bufp pulse2 pulse2_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ both edges set the width, wide for matching
* gate 3
xgate3_pa spare_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores between pulses
xgate3_pb spare_n pa_late vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse end edge, wide for matching
xgate3_pr spare_n run3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static enable
xgate3_na spare_n pc gate3_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse start edge, wide for matching
xgate3_nb gate3_s1 pa_late gate3_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xgate3_nr gate3_s2 run3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ in series with the start edge
xspare_bufn spare spare_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ both edges set the width, wide for matching
xspare_bufp spare spare_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ both edges set the width, wide for matching
cpulse1 pulse1 vss 5f
cpulse2 pulse2 vss 5f
cspare spare vss 5f

* GENERATOR SWAP
* Each select has its own control pair for the same reason as the enables.
* up1 select
xup1_swap_invn up1_swap_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xup1_swap_invp up1_swap_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xup1_swap_bufn up1_swap up1_swap_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xup1_swap_bufp up1_swap up1_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xup1_firstn pulse1 up1_swap_n up1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xup1_firstp pulse1 up1_swap up1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xup1_secondn pulse2 up1_swap up1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xup1_secondp pulse2 up1_swap_n up1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xup1_drive1n up1_low up1_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xup1_drive1p up1_low up1_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
xup1_drive2n up1_high up1_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xup1_drive2p up1_high up1_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
* down1 select
xdown1_swap_invn down1_swap_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xdown1_swap_invp down1_swap_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xdown1_swap_bufn down1_swap down1_swap_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xdown1_swap_bufp down1_swap down1_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xdown1_firstn pulse2 down1_swap_n down1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xdown1_firstp pulse2 down1_swap down1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xdown1_secondn pulse1 down1_swap down1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xdown1_secondp pulse1 down1_swap_n down1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xdown1_drive1n down1_low down1_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xdown1_drive1p down1_low down1_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
xdown1_drive2n down1_high down1_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xdown1_drive2p down1_high down1_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
* up2 select
xup2_swap_invn up2_swap_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xup2_swap_invp up2_swap_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xup2_swap_bufn up2_swap up2_swap_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xup2_swap_bufp up2_swap up2_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xup2_firstn pulse2 up2_swap_n up2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xup2_firstp pulse2 up2_swap up2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xup2_secondn pulse1 up2_swap up2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xup2_secondp pulse1 up2_swap_n up2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xup2_drive1n up2_low up2_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xup2_drive1p up2_low up2_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
xup2_drive2n up2_high up2_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xup2_drive2p up2_high up2_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
* down2 select
xdown2_swap_invn down2_swap_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xdown2_swap_invp down2_swap_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xdown2_swap_bufn down2_swap down2_swap_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xdown2_swap_bufp down2_swap down2_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xdown2_firstn pulse1 down2_swap_n down2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xdown2_firstp pulse1 down2_swap down2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xdown2_secondn pulse2 down2_swap down2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xdown2_secondp pulse2 down2_swap_n down2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs with its nfet
xdown2_drive1n down2_low down2_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xdown2_drive1p down2_low down2_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch
xdown2_drive2n down2_high down2_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ after the select, so the chopping removes its mismatch
xdown2_drive2p down2_high down2_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch

* PUMP BIAS
xbias_res vdd bias_n vss sky130_fd_pr__res_xhigh_po w=1 l=38 $ about 12.5 uA reference
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, long for matching
xbias_mirror bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference to the pfet mirror
xbias_pdiode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror diode
xbias_n_cap bias_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirrors through switch kicks
xbias_p_cap vdd bias_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds bias_p through switch kicks

* PUMPS
* Steered, so the source and sink nodes stay near 1 V and the mirror gates see no dump on a pulse.
* pump 1
xsource1 source1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 50 uA, 4.5x the reference, for the mirror's low drain
xup1 pump1 up1_low source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, after the select
xup1_dump dump1 up1_high source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the idle current, small
xdump1 dump1 dump1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the idle source near 1 V, the cap level
xdown1 pump1 down1_high sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, after the select
xdown1_dump vdd down1_low sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers the idle current, small
xsink1 sink1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, 4x the reference
cpump1 pump1 vss 5f
* pump 2
xsource2 source2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 50 uA, 4.5x the reference, for the mirror's low drain
xup2 pump2 up2_low source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, after the select
xup2_dump dump2 up2_high source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the idle current, small
xdump2 dump2 dump2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the idle source near 1 V, the cap level
xdown2 pump2 down2_high sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, after the select
xdown2_dump vdd down2_low sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers the idle current, small
xsink2 sink2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, 4x the reference
cpump2 pump2 vss 5f

* CAP SWAP
xcap_swap_invn cap_swap_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xcap_swap_invp cap_swap_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xcap_swap_bufn cap_swap cap_swap_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select control
xcap_swap_bufp cap_swap cap_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select control
xpump1_an pump1 cap_swap_n va vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 50 uA
xpump1_ap pump1 cap_swap va vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 mV drop at 50 uA
xpump1_bn pump1 cap_swap vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 50 uA
xpump1_bp pump1 cap_swap_n vb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 mV drop at 50 uA
xpump2_bn pump2 cap_swap_n vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 50 uA
xpump2_bp pump2 cap_swap vb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 mV drop at 50 uA
xpump2_an pump2 cap_swap va vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop at 50 uA
xpump2_ap pump2 cap_swap_n va vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 mV drop at 50 uA

* CAPS
xcap_a va vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, 6.4 mV/ps with 50 uA pumps
xcap_b vb vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ matches cap A

* RESET
xcm_top vdd vcm vss sky130_fd_pr__res_xhigh_po w=2 l=9 $ common level 0.55 vdd from 5 kOhm
xcm_bottom vcm cm_foot vss sky130_fd_pr__res_xhigh_po w=2 l=11 $ sets the 0.55 ratio
xcm_foot cm_foot reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider draws current in reset only
xreset_an va reset vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns
xreset_ap va reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns
xreset_bn vb reset vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns
xreset_bp vb reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns
xreset_abn va reset vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns
xreset_abp va reset_n vb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes A and B within 1 ns

* OFFSET TRIM
* A unit carries about 17 nA, 0.4 ps of T1-T2 over 32 cycles at the measured 3.4 mV/ps.
* The bus is precharged to vcm in reset, so it shares no charge with the cap it joins.
xtrim_mirror trim_bias bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2.6 uA
xtrim_diode trim_bias trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=150 mult=150 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 150 units, set against the measured gain
xtrim0 trim0 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 unit
xtrim0_switch trim_bus offset0 trim0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim1 trim1 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2 units
xtrim1_switch trim_bus offset1 trim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim2 trim2 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=4 mult=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 units
xtrim2_switch trim_bus offset2 trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim3 trim3 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=8 mult=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 8 units
xtrim3_switch trim_bus offset3 trim3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim4 trim4 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 16 units
xtrim4_switch trim_bus offset4 trim4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim5 trim5 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=32 mult=32 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 32 units
xtrim5_switch trim_bus offset5 trim5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
xtrim6 trim6 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=64 mult=64 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 64 units
xtrim6_switch trim_bus offset6 trim6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code bit, passes at most 4 uA
cbus trim_bus vss 5f
xsign_invn sign_n offset7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xsign_invp sign_n offset7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
* to A on a positive code, to B on a negative one
xto_a_nor1 to_a run_n to_a_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xto_a_nor2 to_a_mid offset7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xto_a_nor3 to_a run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_a_nor4 to_a offset7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_a_invn to_a_n to_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_a_invp to_a_n to_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xbus_an trim_bus to_a va vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
xbus_ap trim_bus to_a_n va vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
xto_b_nor1 to_b run_n to_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xto_b_nor2 to_b_mid sign_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xto_b_nor3 to_b run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_b_nor4 to_b sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_b_invn to_b_n to_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xto_b_invp to_b_n to_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static steering logic
xbus_bn trim_bus to_b vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
xbus_bp trim_bus to_b_n vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
xbus_cmn trim_bus reset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
xbus_cmp trim_bus reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes at most 4 uA
.ends qsp_dsc
