# Specification of the lab-3 VCO (milestone 1)

The machine-readable table is `spec/specification.yaml`: every check reads its limits from there (the runner
refuses a datasheet whose limit disagrees with its `spec_row`). This page gives the brief's figure, our limit
and the hand numbers behind each row. Measured figures per corner are in `docs/design_vco.md` (lab 3),
`labs/lab4_noise/README.md` (phase noise) and `labs/lab5_layout/README.md` (area, post-layout).

Topology: differential common-gate Colpitts, the CMOS form of the common-base VCO in
`../shared/references/voinigescu2000_sige_hbt_vco_20_30ghz.txt` (lines 19-33): tank (kit `inductor3`,
inversion-mode MOS varactors) at the gates, C1 gate-source and C2 source-ground (cap_cmim), rppd degeneration
to an NMOS tail mirror, rppd drain loads, outputs at the drains.

## The table

| row (key) | brief | our limit | status | hand numbers behind it |
| --- | --- | --- | --- | --- |
| supply_v | 1.2 V | 1.20 V (1.14 / 1.26 V at ss / ff) | confirmed | corners +-5 % (spec/corners.yaml) |
| core_current_a | <= 4 mA | <= 4 mA | confirmed | 2 x 1.8 mA tails (mirror 9:1 from IREF 200 uA) + bias; ff +5 % supply and faster devices give the most |
| f_low_hz, f_high_hz | centre 5.0 GHz | f(lowest) <= 5.0 GHz <= f(highest), every corner | revised once (reading) | see "centre frequency" below |
| tuning_range_pct | >= 10 % | >= 10 % | confirmed | varactor C ratio ~3.5 on ~45 % of the tank C gives ~13-14 % |
| kvco_peak_hz_per_v | (none) | <= 3 GHz/V | added | abrupt inversion-mode C-V; PLL loop gain scales with Kvco |
| swing_diff_vpp | >= 400 mVpp | >= 0.4 Vpp, OUTP-OUTN | confirmed | ~1.6-2 mA fundamental drain current x 115 ohm x 2 sides ~ 0.8 Vpp |
| peak_oxide_v | (none) | <= 1.65 V across any thin oxide | added | kit process spec: NMOS VGS <= 1.65 V at 125 degC; worst device is the varactor at Vtune = 0 |
| phase_noise_dbc_hz | <= -102 dBc/Hz at 1 MHz | <= -102 dBc/Hz | confirmed; judged on Leeson + varactor-bias FM (powers summed) since 2026-12-16 | Leeson: -119.5 dBc/Hz + F (hand); F from .noise in lab 4; the varactor-bias FM measured in lab 4 (README 4.4) is added as a power |
| startup_s | <= 20 ns | <= 20 ns | confirmed, defined | kick and definition below; hand: tau = 2Q/(w0 (G-1)) ~ 1-2 ns per e-fold |
| h2_diff_dbc | <= -30 dBc, 40-run MC | <= -30 dBc, worst of 40 seeds | confirmed | H2 is common-mode: differential H2 is set by mismatch only |
| area_mm2 | <= 0.25 mm2 with inductor | <= 0.25 mm2 | confirmed | inductor ~0.10 mm2 with keep-out; total ~0.11 mm2 |

## Hand analysis

Tank (model numbers from `docs/inductor.md`, device numbers from .op/.ac of the kit devices in
`docs/design_vco.md`):
- Inductor: `inductor3` w=10u s=2u d=180u nr_r=4: L_diff = 6.48 nH (current-sheet formula, Mohan 1999), Q_L = 19.7
  at 5 GHz. Per half: L = 3.24 nH, so the capacitance per side at 5 GHz is C = 1/(w^2 L) = 1/((2 pi 5 GHz)^2 3.24 nH)
  = 313 fF (differential 156 fF).
- Inductor parallel resistance: Rp_L = Q_L w L_diff = 19.7 x 203.6 ohm = 4.0 kohm differential.
- Varactor (sg13_lv_nmos, gate on tank, S=D on VTUNE, ng=1 m=N): Cmax/Cmin ~ 3.5 (about 140 fF to 40 fF for the
  m=15 array), Q 15-55 at 5 GHz, lowest in the C-V transition. The rest of the tank C is the C1-C2 divider
  with Cgs (C1 eff ~370 fF in series with C2 eff ~400-440 fF, seen at the gate ~190 fF) and wiring.
- Q budget: 1/Q = 1/Q_L + 1/Q_C. With Q_L ~ 16-20 at the oscillation frequency and Q_C >= 45 for the whole
  capacitive branch except in the varactor transition, the inductor limits the tank Q (lab 1 measures this:
  82-97 % of the tank loss is the inductor's). Tank Q ~ 12-16.
- Start-up (Colpitts requirement): the half circuit gives -Re(Y) = w^2 C1 C2 gm / (gm^2 + w^2 (C1+C2)^2). With
  gm = 16 mS (typ, 1.8 mA), C1 = 370 fF, C2 = 400 fF at 5 GHz: w(C1+C2) = 24 mS, -G = 2.8 mS, against the tank
  loss per half G_tank = 1/(Q w L_half) = 1/(14 x 102 ohm) = 0.70 mS: loop gain ~4 (hand). The maximum of
  -Re(Y) over gm is w C1 C2/(2 (C1+C2)), reached at gm = w(C1+C2): the design sits below it, where more
  current still buys negative conductance. Simulated loop gain per corner (ss lowest) is in `docs/design_vco.md`;
  the requirement is > 1 at every corner and Vtune, with > 2 chosen for margin.
- Leeson (hand): L(df) = 10 log(2 F k T / Ps (f0 / (2 Q_L df))^2) with Ps = A^2 / (2 Rp), A ~ 1.25 V differential,
  Rp ~ 2.5 kohm -> Ps ~ 0.30 mW, Q ~ 12 (worst), f0 4.84 GHz: L(1 MHz) = -119.5 dBc/Hz + F. The limit
  -102 dBc/Hz holds for F < 17.5 dB; F is measured from .noise in lab 4.
- Area (hand): inductor outer diameter d + 2 (nr w + (nr-1) s) = 272 um, with PCell leads and ~15 um keep-out
  ~300 x 330 um = 0.10 mm2; MIMs 0.001 mm2; devices and wiring ~0.01 mm2: ~0.11 mm2 (measured in lab 5).

## Definitions the brief leaves open
- Centre frequency: "centre 5.0 GHz" is read as "5.0 GHz lies inside [f(Vtune=0), f(Vtune=1.2)] at typ, ff and ss"
  (rows f_low_hz and f_high_hz). A VCO in a PLL must reach its channel at every corner; that is what the tuning
  range is for (the reference paper's argument for > 10 %, voinigescu2000_sige_hbt_vco_20_30ghz.txt line 17).
  The mid-point (fmax+fmin)/2 is reported.
- Start-up time: a 10 uA, 100 ps current pulse into one tank node (x1.gp) at t = 1 ns (a few mV on the tank:
  noise-level, so it does not fake a fast start); start-up time is from the kick to the first time the differential
  envelope reaches 90 % of its settled value. No oscillation means no figure, which the runner reports as a fail.
- Differential swing: peak-to-peak of V(OUTP) - V(OUTN) after settling, worst over Vtune 0, 0.6, 1.2 V.
- Second harmonic: coherent FFT over exactly 20 periods after settling, resampled uniformly (4096 points),
  rectangular window; reported single-ended (OUTP) and differential; the row judges the differential one over
  the 40 Monte Carlo seeds 1..40 (kit mismatch sections, one deck per seed, seeds recorded).
- Core current: the VDD current of the block at IREF = 200 uA (the bench supplies IREF; its own branch is not
  counted), at each corner's supply.
- Phase noise: Leeson at 1 MHz with F = (total tank-node noise) / (tank-loss part) from .noise at the static
  bias point, cross-checked by transient noise (lab 4).
