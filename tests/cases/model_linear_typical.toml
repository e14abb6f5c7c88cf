fref_hz = 100e6
divide = 8
kv_hz_per_v = 1856e6
kp_hz_per_v = 493e6
r_ohm = 11.2e3
c1_f = 20e-12
c2_f = 1e-12
i_int_a = 4.4e-6
i_prop_a = 26.4e-6
