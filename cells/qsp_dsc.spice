.subckt qsp_dsc pa pb pc dsc_reset dsc_run dsc_swap offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 va vb vdd vss

* CONTROL RETIMING
* run and swap reach the loads a fixed time after the rising edge of pc, which ends the T2 pulse,
* so the integration starts, swaps and ends between whole pulse pairs wherever the control edge
* arrives in the period. Each control passes three latches: an early latch open while pc is high,
* in which a control edge at any moment has the rest of a half period to settle before the master
* opens, and the master and slave of a flop on pc's rise, whose slave launches the loads' edge.
* The loads switch between the end of the last T2 pulse and the next pa: at ss_1v71_105c about 0.41
* to 0.94 ns after pc's rise.
* pc_late, two inverters after pc, opens the slaves and closes the masters; clock is its inverse.
* The early latches open two gates later, on early_open and early_open_n, after the masters have
* closed, so a new value never races into a closing master.
xclock_invn clock pc_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one gate after pc_late, so the pass and hold gates never both conduct for long
xclock_invp clock pc_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xearly_open_invn early_open clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the early latches' small gates
xearly_open_invp early_open clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly_open_n_invn early_open_n early_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_open_n_invp early_open_n early_open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* run early latch: passes dsc_run inverted while pc is high, from two gates after pc_late's rise
xrun_in_invn run_in_n dsc_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input; the early latch stores its inverse
xrun_in_invp run_in_n dsc_run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_e_pass_n run_in_n early_open run_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the latch's drawn net within pc's high time
xrun_e_pass_p run_in_n early_open_n run_e vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_e_invn run_e_n run_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the master's input gates and their drawn wire
xrun_e_invp run_e_n run_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_e_fbn run_e_fb run_e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, static so it holds while the phases are idle
xrun_e_fbp run_e_fb run_e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrun_e_hold_n run_e_fb early_open_n run_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_e_hold_p run_e_fb early_open run_e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* run flop on pc's rise
xrun_in_n run_e_n clock run_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flips the master's drawn inner net well within pc's low time
xrun_in_p run_e_n pc_late run_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_m_invn run_m_n run_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the slave's pass gate into run_s and its four inverters
xrun_m_invp run_m_n run_m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrun_m_fbn run_m_fb run_m_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_m_fbp run_m_fb run_m_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrun_m_hold_n run_m_fb pc_late run_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_m_hold_p run_m_fb clock run_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_s_pass_n run_m_n pc_late run_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ run_s drives the enables' three inverters directly, one stage from the enables
xrun_s_pass_p run_m_n clock run_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_s_invn run_r run_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ run_r for the offset DAC's window and the slave's keeper, off the enables' path
xrun_s_invp run_r run_s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_s_fbn run_s_fb run_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_s_fbp run_s_fb run_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrun_s_hold_n run_s_fb clock run_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_s_hold_p run_s_fb pc_late run_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* swap early latch: passes dsc_swap inverted while pc is high, from two gates after pc_late's rise
xswap_in_invn swap_in_n dsc_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap_in_invp swap_in_n dsc_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswap_e_pass_n swap_in_n early_open swap_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap_e_pass_p swap_in_n early_open_n swap_e vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap_e_invn swap_e_n swap_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswap_e_invp swap_e_n swap_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_e_fbn swap_e_fb swap_e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_e_fbp swap_e_fb swap_e_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswap_e_hold_n swap_e_fb early_open_n swap_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_e_hold_p swap_e_fb early_open swap_e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* swap flop on pc's rise
xswap_in_n swap_e_n clock swap_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_in_p swap_e_n pc_late swap_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_m_invn swap_m_n swap_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slave's pass gate and its drawn wire
xswap_m_invp swap_m_n swap_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_m_fbn swap_m_fb swap_m_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_m_fbp swap_m_fb swap_m_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswap_m_hold_n swap_m_fb pc_late swap_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_m_hold_p swap_m_fb clock swap_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_s_pass_n swap_m_n pc_late swap_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ into the output stage's gate
xswap_s_pass_p swap_m_n clock swap_s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xswap_s_invn swap_r swap_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives swap_r's drawn wire and its buffers
xswap_s_invp swap_r swap_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswap_s_fbn swap_s_fb swap_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_s_fbp swap_s_fb swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswap_s_hold_n swap_s_fb clock swap_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswap_s_hold_p swap_s_fb pc_late swap_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CONTROL BUFFERS
* Each generator gate has its own enable, so no shared net sees both pulses' edges. The enables'
* inverters take run_s, so each enable is one stage after the slave.
xrun1_bufn run1 run_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the gate's 16 um enable and its drawn wire
xrun1_bufp run1 run_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrun2_bufn run2 run_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun2_bufp run2 run_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrun3_bufn run3 run_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun3_bufp run3 run_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset_invn reset_n dsc_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_invp reset_n dsc_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_bufn reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_bufp reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP/DOWN GENERATOR
* The dummy gate takes pa delayed, so it switches on pc's rising edge as the others do on theirs.
xpa_invn pa_n pa vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising phase edge, wide for matching
xpa_invp pa_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ re-arms the gate well before the next pulse
xpa_againn pa_late pa_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal load on every inverted phase; drives the drawn line to the retiming row
xpa_againp pa_late pa_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_invn pb_n pb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb_invp pb_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_againn pb_late pb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_againp pb_late pb_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_invn pc_n pc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc_invp pc_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_againn pc_late pc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc_againp pc_late pc_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate 1
xgate1_pa pulse1_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores between pulses
xgate1_pb pulse1_n pb_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse end edge, wide for matching
xgate1_pr pulse1_n run1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ retimed enable
xgate1_na pulse1_n pa gate1_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulse start edge, wide for matching
xgate1_nb gate1_s1 pb_n gate1_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate1_nr gate1_s2 run1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpulse1_bufn pulse1 pulse1_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ both edges set the width: wide for matching, and to swing the drawn pulse net and its four selects, about 315 fF, fully at ss
xpulse1_bufp pulse1 pulse1_n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* gate 2
xgate2_pa pulse2_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate2_pb pulse2_n pc_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate2_pr pulse2_n run2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2_na pulse2_n pb gate2_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate2_nb gate2_s1 pc_n gate2_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate2_nr gate2_s2 run2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpulse2_bufn pulse2 pulse2_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpulse2_bufp pulse2 pulse2_n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* gate 3
xgate3_pa spare_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate3_pb spare_n pa_late vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate3_pr spare_n run3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate3_na spare_n pc gate3_s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate3_nb gate3_s1 pa_late gate3_s2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgate3_nr gate3_s2 run3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xspare_bufn spare spare_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspare_bufp spare spare_n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* GENERATOR SWAP
* Each select has its own control pair for the same reason as the enables.
* up1 select
xup1_swap_invn up1_swap_n swap_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the select's 24 um of gates settle before the next pa
xup1_swap_invp up1_swap_n swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1_swap_bufn up1_swap up1_swap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_swap_bufp up1_swap up1_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1_firstn pulse1 up1_swap_n up1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ per-pulse path, wide for matching
xup1_firstp pulse1 up1_swap up1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup1_secondn pulse2 up1_swap up1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup1_secondp pulse2 up1_swap_n up1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup1_drive1n up1_low up1_sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ after the select, so the chopping removes its mismatch; wide enough that the switch gates see whole pulses through the drawn wire at ss_1v71_105c
xup1_drive1p up1_low up1_sel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup1_drive2n up1_high up1_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1_drive2p up1_high up1_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* down1 select
xdown1_swap_invn down1_swap_n swap_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1_swap_invp down1_swap_n swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown1_swap_bufn down1_swap down1_swap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1_swap_bufp down1_swap down1_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown1_firstn pulse2 down1_swap_n down1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown1_firstp pulse2 down1_swap down1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdown1_secondn pulse1 down1_swap down1_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown1_secondp pulse1 down1_swap_n down1_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdown1_drive1n down1_low down1_sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown1_drive1p down1_low down1_sel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown1_drive2n down1_high down1_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown1_drive2p down1_high down1_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* up2 select
xup2_swap_invn up2_swap_n swap_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_swap_invp up2_swap_n swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_swap_bufn up2_swap up2_swap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_swap_bufp up2_swap up2_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_firstn pulse2 up2_swap_n up2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup2_firstp pulse2 up2_swap up2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup2_secondn pulse1 up2_swap up2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup2_secondp pulse1 up2_swap_n up2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup2_drive1n up2_low up2_sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_drive1p up2_low up2_sel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup2_drive2n up2_high up2_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_drive2p up2_high up2_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* down2 select
xdown2_swap_invn down2_swap_n swap_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2_swap_invp down2_swap_n swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown2_swap_bufn down2_swap down2_swap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2_swap_bufp down2_swap down2_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown2_firstn pulse1 down2_swap_n down2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown2_firstp pulse1 down2_swap down2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdown2_secondn pulse2 down2_swap down2_sel vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown2_secondp pulse2 down2_swap_n down2_sel vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdown2_drive1n down2_low down2_sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown2_drive1p down2_low down2_sel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdown2_drive2n down2_high down2_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown2_drive2p down2_high down2_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PUMP BIAS
xbias_res vdd bias_n vss sky130_fd_pr__res_xhigh_po w=1 l=10 $ about 40 uA reference
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, long for matching
xbias_mirror bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference to the pfet mirror
xbias_pdiode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pfet mirror diode
xbias_n_cap bias_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirrors through switch kicks
xbias_p_cap vdd bias_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds bias_p through switch kicks

* PUMPS
* Steered, so the source and sink nodes stay near the caps' level and the mirror gates see no dump on a pulse.
* pump 1
xsource1 source1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 190 uA, sized up from the sink until up and down charge balance per pulse
xup1 pump1 up1_low source1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ steering switch, after the select
xup1_dump dump1 up1_high source1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ steers the idle current, as the switch
xdump1 dump1 dump1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds the idle source near the caps' level
xdown1 pump1 down1_high sink1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdown1_dump vdd down1_low sink1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1 sink1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 160 uA, 4x the reference
* pump 2
xsource2 source2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xup2 pump2 up2_low source2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xup2_dump dump2 up2_high source2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdump2 dump2 dump2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdown2 pump2 down2_high sink2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdown2_dump vdd down2_low sink2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2 sink2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CAP SWAP
xcap_swap_invn cap_swap_n swap_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cap switches' 56 um of gates settle before the next pa
xcap_swap_invp cap_swap_n swap_r vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap_swap_bufn cap_swap cap_swap_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_swap_bufp cap_swap cap_swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump1_an pump1 cap_swap_n va vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drop at 190 uA
xpump1_ap pump1 cap_swap va vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpump1_bn pump1 cap_swap vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump1_bp pump1 cap_swap_n vb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpump2_bn pump2 cap_swap_n vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump2_bp pump2 cap_swap vb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpump2_an pump2 cap_swap va vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump2_ap pump2 cap_swap_n va vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CAPS
xcap_a va vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.85 pF, over 20 times the comparator's input
xcap_b vb vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ matches cap A

* RESET
xcm_top vdd vcm vss sky130_fd_pr__res_xhigh_po w=2 l=9 $ common level 0.55 vdd from 5 kOhm
xcm_bottom vcm cm_foot vss sky130_fd_pr__res_xhigh_po w=2 l=11 $ sets the 0.55 ratio
xcm_foot cm_foot reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider draws current in reset only
xreset_an va reset vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles A-B within the reset
xreset_ap va reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_bn vb reset vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_bp vb reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_abn va reset vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_abp va reset_n vb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OFFSET TRIM
* Binary groups of one unit source, steered by their code bits to the sum or to the dump, so every
* source runs all the time and the dump's level does not move with the code. The sum joins one
* cap for the run and the dump otherwise. A dummy sum with the same switches joins the other cap,
* so both caps carry the same load at every code and 0x00 and 0x80 read alike.
xtrim_mirror trim_bias bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 8 uA
xtrim_diode trim_bias trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=117 mult=117 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the unit, and so the step against the pump current
xunit0 group0 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 unit
xbit0_invn bit0_n offset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code
xbit0_invp bit0_n offset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup0_on sum bit0_n group0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code switch
xgroup0_off trim_dump offset0 group0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1 group1 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2 units
xbit1_invn bit1_n offset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_invp bit1_n offset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup1_on sum bit1_n group1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup1_off trim_dump offset1 group1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2 group2 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=4 mult=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 units
xbit2_invn bit2_n offset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_invp bit2_n offset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup2_on sum bit2_n group2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup2_off trim_dump offset2 group2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3 group3 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=8 mult=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 8 units
xbit3_invn bit3_n offset3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_invp bit3_n offset3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup3_on sum bit3_n group3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup3_off trim_dump offset3 group3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit4 group4 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 16 units
xbit4_invn bit4_n offset4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_invp bit4_n offset4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup4_on sum bit4_n group4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup4_off trim_dump offset4 group4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit5 group5 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=32 mult=32 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 32 units
xbit5_invn bit5_n offset5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit5_invp bit5_n offset5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup5_on sum bit5_n group5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup5_off trim_dump offset5 group5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit6 group6 trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2.5 m=64 mult=64 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 64 units
xbit6_invn bit6_n offset6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit6_invp bit6_n offset6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup6_on sum bit6_n group6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgroup6_off trim_dump offset6 group6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* window and sign
xsign_invn sign_n offset7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static steering logic
xsign_invp sign_n offset7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto_a_pa to_a_n run_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto_a_pb to_a_n sign_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto_a_na to_a_n run_r to_a_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_a_nb to_a_mid sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_b_pa to_b_n run_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto_b_pb to_b_n offset7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto_b_na to_b_n run_r to_b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_b_nb to_b_mid offset7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsum_a va to_a_n sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ joins A for the run on a positive code
xsum_b vb to_b_n sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ joins B for the run on a negative code
xsum_idle trim_dump run_r sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the dump outside the run
xdummy_groups dummy_sum vdd trim_dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the seven idle code switches of the sum
xdummy_a va to_b_n dummy_sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy sum on the other cap
xdummy_b vb to_a_n dummy_sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_idle trim_dump run_r dummy_sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_diode trim_dump trim_dump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ near the caps' level with every unit
.ends qsp_dsc
