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

[[search]]
band = 0
temp_c = -40.0
f_hz = 481200000.0

[[search]]
band = 0
temp_c = 27.0
f_hz = 573700000.0

[[search]]
band = 1
temp_c = -40.0
f_hz = 538900000.0

[[search]]
band = 1
temp_c = 27.0
f_hz = 642500000.0

[[search]]
band = 2
temp_c = -40.0
f_hz = 603600000.0

[[search]]
band = 2
temp_c = 27.0
f_hz = 719600000.0

[[search]]
band = 3
temp_c = -40.0
f_hz = 676000000.0

[[search]]
band = 3
temp_c = 27.0
f_hz = 806000000.0

[[search]]
band = 4
temp_c = -40.0
f_hz = 757100000.0

[[search]]
band = 4
temp_c = 27.0
f_hz = 902700000.0

[[search]]
band = 5
temp_c = -40.0
f_hz = 848000000.0

[[search]]
band = 5
temp_c = 27.0
f_hz = 1011000000.0

[[search]]
band = 6
temp_c = -40.0
f_hz = 949700000.0

[[search]]
band = 6
temp_c = 27.0
f_hz = 1132400000.0

[[search]]
band = 7
temp_c = -40.0
f_hz = 1063700000.0

[[search]]
band = 7
temp_c = 27.0
f_hz = 1268300000.0

[[lock_curve]]
band = 3
temp_c = -40.0
vctrl_v = [0.7, 0.738, 0.795, 0.85]
f_hz = [886000000.0, 800000000.0, 675000000.0, 555000000.0]

[[lock_curve]]
band = 3
temp_c = 105.0
vctrl_v = [0.7, 0.795, 0.866, 0.95]
f_hz = [1054000000.0, 908000000.0, 800000000.0, 672000000.0]

[[lock_curve]]
band = 5
temp_c = -40.0
vctrl_v = [0.7, 0.738, 0.795, 0.85]
f_hz = [1111400000.0, 1003500000.0, 846700000.0, 696200000.0]

[[lock_curve]]
band = 5
temp_c = 105.0
vctrl_v = [0.7, 0.795, 0.866, 0.95, 1.02]
f_hz = [1322100000.0, 1139000000.0, 1003500000.0, 843000000.0, 702500000.0]

[[end_gains]]
band = 3
temp_c = -40.0
vctrl_v = 0.738
vbn_v = 0.812
vbp_v = 0.735
kn_hz_per_v = 1180000000.0
kp_hz_per_v = -410000000.0
r_ohm = 12400.0
c2_f = 9.5e-13
i_int_up_a = 4.1e-06
i_int_dn_a = 4.0e-06
i_prop_up_a = 2.45e-05
i_prop_dn_a = 2.4e-05

[[end_gains]]
band = 3
temp_c = 105.0
vctrl_v = 0.866
vbn_v = 0.771
vbp_v = 0.87
kn_hz_per_v = 1520000000.0
kp_hz_per_v = -560000000.0
r_ohm = 10300.0
c2_f = 1.05e-12
i_int_up_a = 4.7e-06
i_int_dn_a = 4.8e-06
i_prop_up_a = 2.8e-05
i_prop_dn_a = 2.85e-05

[[end_gains]]
band = 5
temp_c = -40.0
vctrl_v = 0.812
vbn_v = 0.79
vbp_v = 0.806
kn_hz_per_v = 1250000000.0
kp_hz_per_v = -430000000.0
r_ohm = 12100.0
c2_f = 9.6e-13
i_int_up_a = 4.2e-06
i_int_dn_a = 4.1e-06
i_prop_up_a = 2.5e-05
i_prop_dn_a = 2.45e-05

[[end_gains]]
band = 5
temp_c = 105.0
vctrl_v = 0.9714
vbn_v = 0.745
vbp_v = 0.975
kn_hz_per_v = 1580000000.0
kp_hz_per_v = -590000000.0
r_ohm = 10100.0
c2_f = 1.06e-12
i_int_up_a = 4.8e-06
i_int_dn_a = 4.9e-06
i_prop_up_a = 2.85e-05
i_prop_dn_a = 2.9e-05
