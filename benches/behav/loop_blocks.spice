* Behavioural stand-ins for closing the loop before the transistor cells go in.
* Bench use only: each has the ports of the cell it replaces.

* PFD
.subckt behav_pfd ref fb preset up upb dn dnb vdd vss
aref [ref fb preset] [dref dfb dpre] pfd_in
.model pfd_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aone one_bit pfd_one
.model pfd_one d_pullup(load=0)
aup one_bit dref nul1 rst dup dupb pfd_ff
adn one_bit dfb nul2 rst ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
anul1 nul1 pfd_zero
anul2 nul2 pfd_zero
.model pfd_zero d_pulldown(load=0)
aboth [dup ddn] both pfd_and
.model pfd_and d_and(rise_delay=180e-12 fall_delay=20e-12)
arst [both dpre] rst pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends behav_pfd

* CHARGE PUMPS
* up raises the pumped node, dn lowers it; currents in amperes
.subckt behav_cp up upb dn dnb vcp vctrl vbp vdd vss iint=8u iprop=12u
bint vss vctrl i = {iint}*(v(up,vss)-v(dn,vss))/1.8
bprop vss vbp i = {iprop}*(v(up,vss)-v(dn,vss))/1.8
.ends behav_cp

* BIAS OUTPUT
* vbp follows vctrl through the bias generator's output resistance
.subckt behav_bias vctrl vbp vdd vss rbias=10k
ebuf follow vss vctrl vss 1
rout follow vbp {rbias}
.ends behav_bias

* OSCILLATOR
* Only the drift from fnom is integrated, so the accumulator stays a few cycles
* in size and the simulator's relative tolerance keeps its meaning. The drift is
* zero at the operating point, or the leak resistor would set a huge start phase.
.subckt behav_vco vctrl vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss fnom=800e6 fzero=780e6 v0=0.75 kv=-1.5e9 kp=-1.5e9
bdrift vss acc i = u(time-1e-15)*({fzero-fnom} + {kv}*(v(vctrl,vss)-{v0}) + {kp}*(v(vbp,vss)-v(vctrl,vss)))
cacc acc vss 1
racc acc vss 1e12
bph0 ph0 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)))))
bph1 ph1 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.125))))
bph2 ph2 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.25))))
bph3 ph3 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.375))))
bph4 ph4 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.5))))
bph5 ph5 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.625))))
bph6 ph6 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.75))))
bph7 ph7 vss v = 0.9*(1+tanh(4*sin(2*pi*({fnom}*time+v(acc)-0.875))))
.ends behav_vco

* DIVIDER
.subckt behav_divider ph0 fb cal_clk vdd vss
ain [ph0] [dph0] div_in
.model div_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
afb dph0 dfb div_fb
.model div_fb d_fdiv(div_factor=8 rise_delay=150e-12 fall_delay=150e-12)
acal dph0 dcal div_cal
.model div_cal d_fdiv(div_factor=16 rise_delay=150e-12 fall_delay=150e-12)
aout [dfb dcal] [fb cal_clk] div_out
.model div_out dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends behav_divider

* PRESET
.subckt behav_preset preset vctrl vdd vss vset=0.75
vset hold vss {vset}
sset vctrl hold preset vss preset_switch
.model preset_switch sw(vt=0.9 vh=0.05 ron=500 roff=1e12)
.ends behav_preset
