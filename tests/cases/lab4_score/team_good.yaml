# agrees with ours.yaml within every tolerance; jitter computed with eq. (9) from its own L
f0_hz: 5.03e9
v_amp_v: 0.5
rp_ohm: 2100
q_loaded: 9.5
noise_factor: 6.0
l_1mhz_dbc_hz: -106.0
fom_db: -173.5
jitter_fl5mhz_s: 125.7e-15
