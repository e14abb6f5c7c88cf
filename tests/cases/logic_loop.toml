corner = "tt_1v80_27c"
temp_c = 27.0
fref_hz = 100000000.0
divide = 8
lock_band = 3
vctrl_lock_v = 0.795
vbn_lock_v = 0.797
vbp_lock_v = 0.8
f_lock_hz = 800000000.0
kn_hz_per_v = 1363000000.0
kp_hz_per_v = -493000000.0
dvbn_dvctrl = -1.0
dvbp_dvctrl = 1.0
r_ohm = 11200.0
preset_v = 0.792
window_v = [0.594, 0.99]
i_int_up_a = 4.4e-06
i_int_dn_a = 4.4e-06
i_prop_up_a = 2.64e-05
i_prop_dn_a = 2.64e-05
c1_f = 2e-11
c2_f = 1e-12
pfd_reset_s = 1.94e-10
divider_delay_s = 3e-10
