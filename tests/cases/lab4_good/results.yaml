# Lab-4 hand-in of a team whose VCO is the committed lab-3 reference (snapshot of commit 109d59c, vco.sch/.sym
# here). Figures are close to what `ubrio check lab4` measures on it at typ (f0 4.821 GHz, A 0.936 V,
# Rp 2.475 kohm, Q 15.0, F 3.57, L -113.7 dBc/Hz, FoM -181.2 dB), as a team measuring well would report;
# jitter computed with eq. (9) (winkler_ihp_sige_lna_low_jitter_osc.txt line 119) from their own L.
f0_hz: 4.83e9
v_amp_v: 0.92
rp_ohm: 2550
q_loaded: 14.2
noise_factor: 3.9
l_1mhz_dbc_hz: -113.0
p_dc_w: 4.1e-3
fom_db: -180.55
jitter_fl5mhz_s: 58.47e-15
