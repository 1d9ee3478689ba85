# Scoring test case (made-up numbers, not a measurement): what vco_tb-noise would give for a team's VCO.
f0_hz: 5.0e9
v_amp_v: 0.52
rp_ohm: 2000
q_loaded: 9.0
noise_factor: 5.0
l_1mhz_dbc_hz: -107.0
l_1mhz_worst_dbc_hz: -105.5
fom_db: -174.5
jitter_fl5mhz_s: 112.6e-15
