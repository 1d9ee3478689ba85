# F quoted in dB where linear is asked (6 -> "7.8"), so L is 7 dB optimistic; jitter not from eq. (9)
f0_hz: 5.03e9
v_amp_v: 0.5
rp_ohm: 2100
q_loaded: 9.5
noise_factor: 0.95
l_1mhz_dbc_hz: -114.0
fom_db: -181.5
jitter_fl5mhz_s: 10.0e-15
