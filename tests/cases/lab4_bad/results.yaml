# Lab-4 hand-in with the classic mistakes, on the same VCO as lab4_good: F taken as the tank alone
# (1.2 instead of ~3.6), Q from the inductor's own Q-factor at the wrong frequency (22), L and FoM
# following from those, and jitter copied from a different loop bandwidth (not eq. (9) of their L).
f0_hz: 4.83e9
v_amp_v: 0.92
rp_ohm: 2550
q_loaded: 22.0
noise_factor: 1.2
l_1mhz_dbc_hz: -118.5
p_dc_w: 4.1e-3
fom_db: -186.05
jitter_fl5mhz_s: 20.0e-15
