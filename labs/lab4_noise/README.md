# Lab 4 — phase noise and jitter (handout)

Status (2026-12-16): runs on the real VCO. `ubrio ref lab4` measures Leeson's inputs, L(1 MHz), FoM and
loop jitter at typ/ff/ss (`phase_noise`), the transient-noise cross-check (`phase_noise_tran`) and the
hand-in scoring row (`hand_in`). The block is the lab-3 VCO: `xschem/vco.sch` and `vco.sym` here are
links to `labs/lab3_vco/xschem/` (one block, one source; the runner netlists it on its own and the benches
place it through `vco.sym`, so a revision of the VCO is picked up as is). Figures below: section 3.

## 1. Conventions
- L(df) [dBc/Hz]: single-sideband phase noise, defined in
  `/work/shared/references/winkler_ihp_sige_lna_low_jitter_osc.txt` lines 103-107.
  S = 10^(L/10); in the 1/f² region S(f) = h/f² with h = S(df)·df² (any df in that region).
- One-sided phase PSD S_phi = 2S. Absolute jitter behind a loop high-pass |H|²:
  sigma_t² = (2 pi f0)^-2 ∫ 2 S(f) |H(f)|² df (`ubrio.phasenoise.jitter_integrated_s`).
  For 1/f² noise this integral equals the closed forms of the reference: eq. (9) (line 119, first-order
  loop, |H|² = f²/(f²+fL²)) and eq. (11) (line 129, type-2 loop of eq. (10), line 125). The tests check
  the integral against both within 0.1 % (1 Hz..100 GHz grid, tails below 0.05 %).
- Worked example (line 146): -90 dBc/Hz at 1 MHz, f0 = 60 GHz, fL = 5 MHz gives **66.5 fs = 0.40 % of
  the period** by eq. (9); the reference's "70 fs" is this number rounded.
- Leeson: L = 10 log[2FkT/P_sig (1 + (f0/(2Q df))²)(1 + fc/df)], P_sig = A²/(2 Rp) with A the peak
  differential tank amplitude. FoM = L - 20 log(f0/df) + 10 log(P_dc/1 mW).
- Free-running 1/f² oscillator: sigma_t²(tau) = h tau / f0² (accumulated jitter over a delay tau),
  `accumulated_jitter_s`, `h_from_accumulated_jitter`.

## 2. Transient noise: sizing trnoise sources from .noise
ngspice puts no device noise into `.tran`. At a **static** bias point:
1. `.noise` gives each device's output contribution v_k(f) (per-device totals; needs the points-per-summary
   argument, toolchain notes).
2. `.ac` with a unit current between the device's noise nodes gives |Z_k(f)|; S_k = v_k²/|Z_k|² is the
   device's equivalent noise current, fitted as S_w + K/f (relative least squares, 1 kHz..1 GHz).
3. One `trnoise(NA NT 1 NAMP)` current source per device. Levels **measured here** (ngspice-45, source into
   1 ohm, Welch): white one-sided PSD = 2 NA² NT (flat to at least 1/(2NT); falls above, see the overlay plot);
   1/f part = NAMP²/(pi f), independent of NT (`ubrio.psd.trnoise_params`; re-measured by
   `tests/test_psd.py::test_trnoise_calibration`). This ngspice build generates the 1/f part over a
   power-of-two number of points covering the run; its realisation falls 0.5-2 dB short in the lowest
   Welch bins (measured: f·S·pi = 0.52..0.87 at 3 MHz and 0.84..0.92 at 10 MHz over 4 seeds, 5 us runs,
   0.95 above 30 MHz), so the check uses bands from ~10 Welch bins up.
4. Transient at the same bias with the sources, Welch PSD (hann, 8 segments, 50 % overlap) of the output,
   band means compared with the .noise total. Tolerance per band: 0.3 dB + 3 sigma of the Welch estimate,
   sigma = 4.34 dB / sqrt(15 · bins in band) (`trnoise_sizing.tolerance_db`).

### Measured: common-gate NMOS stage (`ngspice/cg_stage.spice`)
sg13_lv_nmos 20u/0.13u (ng 4), rppd load w4u l4u, rppd degeneration w4u l1.3u, Vg found by a DC sweep
for Id = 1 mA (Vg = 0.780 V, typ). Equivalent noise currents fitted (typ): NMOS S_w = 1.07e-22 A²/Hz,
K = 2.73e-15 A² (1/f corner of the device current noise ~26 MHz); load S_w = 6.00e-23 A²/Hz
(4kT/264 ohm = 6.27e-23); degeneration 1.63e-22 A²/Hz. The white+1/f fit reproduces the .noise
total within 0.15 % from 1 kHz to 10 GHz.

Transient 20 us, NT = 20 ps (typ), transient / .noise band means:

| band | .noise [V²/Hz] | transient [V²/Hz] | ratio |
| --- | --- | --- | --- |
| 1-3 MHz | 4.28e-17 | 3.37e-17 | -1.03 dB |
| 3-10 MHz | 1.90e-17 | 2.02e-17 | +0.25 dB |
| 10-100 MHz | 1.09e-17 | 1.02e-17 | -0.28 dB |
| 0.1-1 GHz | 8.97e-18 | 9.05e-18 | +0.04 dB |
| 1-5 GHz | 8.75e-18 | 8.70e-18 | -0.03 dB |

The 1-3 MHz band is 1/f-dominated (80 % of the .noise total) with 5 Welch bins: the short-fall of the
1/f realisation described above. The tolerance therefore adds 2 dB times the band's 1/f share (from the
fitted white part): 1-3 MHz 3.4 dB, 3-10 MHz 2.2 dB, 10-30 MHz 1.3 dB, 30-100 MHz 0.8 dB, above 100 MHz
0.3-0.4 dB. A first 5 us CI run read -1.48 dB at 10-30 MHz against the earlier Welch-only tolerance of
1.25 dB; with the 1/f term it is 1.8 dB for that run length. The CI test now runs TWO seeds x 2.5 us side by
side (2 cores, NT 20 ps) and averages their Welch PSDs; the Welch term of the tolerance counts both runs
(`tolerance_db(..., n_runs=2)`), the 1/f term is systematic and stays. Measured (typ, idle machine unknown:
the run was at load ~40), averaged / single runs: 10-30 MHz -0.21 dB (tol 1.81) / +0.24, -0.72 (single-run
tol 2.2); 30-100 MHz +0.02 (1.02); 0.1-1 GHz -0.10 (0.49); 1-5 GHz -0.08 (0.37). The old marginal -1.48 dB
came from one 5 us run; two averaged runs halve the Welch variance at the same CPU. Note (section 4): the
seed does not make ngspice-45 trnoise repeat, so the margin, not the seed, is what makes it robust.
NT 50 ps was tried (2 seeds x 5 us, 2.5x cheaper per us): 1-5 GHz read -0.23 dB against 0.35 dB: too close
to the sample-rate roll-off, not used.
ff / ss (20 us, same method; Vg 0.741 / 0.829 V for 1 mA), transient / .noise:

| band | ff | ss |
| --- | --- | --- |
| 1-3 MHz | -1.40 dB | -1.09 dB |
| 3-10 MHz | +0.09 dB | -0.59 dB |
| 10-100 MHz | -0.28 dB | -0.40 dB |
| 0.1-1 GHz | +0.02 dB | -0.16 dB |
| 1-5 GHz | -0.04 dB | -0.26 dB |

All bands of all three corners lie within the tolerance even without the 1/f term.

## 3. Leeson on the VCO (bench `vco_tb-noise`, row `phase_noise`)
At the static bias point (a DC operating point never oscillates) `.noise` across the tank
(v(x1.gp, x1.gn), 3.5-6.5 GHz) gives every instance's contribution; F = S_total(f0)/S_tank(f0), both at
the same tank port, so the (negative-resistance) transimpedance cancels and no damping is needed.
**Which instances are the tank** is read from the block's own netlist, not from names
(`vco_noise_post.tank_instances`): the kit inductor, every MOS varactor (drain = source) on a tank net,
a MIM that AC-couples a varactor gate to the tank, and resistors touching a tank net (varactor gate bias:
they load the resonator). C1/C2 and everything else are "the rest". A sum check requires the per-instance
totals to add up to `onoise_spectrum` within 1 % (ngspice also lists each total's parts).
G_tank = S_tank/|Z|²/(4kT) (Nyquist: the tank is passive at T), Q = w0 (dB/dw)/(2 G_tank) from `.ac` with a
unit differential current at the same bias, P_sig = A² G_tank/2 with A the peak differential tank
amplitude of a kicked transient (1 mA x 100 ps as in the lab-3 swing bench, 6-10 ns), f0 from 10 periods,
P_dc = mean supply power over the same 6-10 ns (the oscillating bias point L belongs to; Iref's own source
excluded as in lab 3). Worth knowing: in this construction L(1 MHz) does **not** depend on the tank/rest
split: F/(P_sig Q²) = 2 S_tot/(kT |Z|² A² w0² (dB/dw)²), i.e. only the total port noise current,
the amplitude and the susceptance slope matter; the split only apportions it between F and Q.
Loops: first order fL = 5 MHz (eq. (9), line 119) and type 2 zeta 0.707, fn = 5 MHz (eq. (11), line 129).

Measured (`ubrio ref lab4`, Vtune 0.6 V, IREF 200 uA; the VCO as in the working tree on 2026-12-16 04:00,
i.e. with the lab-3 engineer's AC-coupled varactors being introduced: tank = L1, MVp/MVn, CCp/CCn, RGp/RGn):

| figure | limit | typ | ff | ss |
| --- | --- | --- | --- | --- |
| L(1 MHz), Leeson | <= -102 dBc/Hz | -113.0 | -113.2 | -112.8 |
| F (linear) | report | 4.27 | 4.63 | 3.94 |
| Q (static bias, dB/dw) | report | 16.5 | 16.2 | 16.7 |
| Rp differential | report | 3.01 kohm | 2.98 kohm | 3.02 kohm |
| A (peak differential, tank) | report | 1.012 V | 0.974 V | 1.017 V |
| P_sig | report | 170 uW | 159 uW | 171 uW |
| f0 | report | 5.134 GHz | 5.166 GHz | 5.093 GHz |
| P_dc (oscillating) | report | 4.17 mW | 4.66 mW | 3.72 mW |
| FoM | report | -181.0 dB | -180.8 dB | -181.2 dB |
| jitter, 1st order fL 5 MHz | report | 55.2 fs | 53.4 fs | 56.9 fs |
| jitter, type 2, zeta 0.707, fn 5 MHz | report | 46.4 fs | 44.9 fs | 47.9 fs |

Margin to the limit: 10.8 dB at the worst corner (ss). Largest "rest" contributions at f0 (typ): the two
tail transistors 21 % each, the two core devices 13 % each; the tank is 23 % of the total (F = 4.3).
The committed lab-3 VCO (commit 109d59c, copied as tests/cases/lab4_good) reads at typ: L -113.7 dBc/Hz,
F 3.57, Q 15.0, Rp 2.48 kohm, A 0.936 V, f0 4.821 GHz, FoM -181.2 dB, jitter 54.2 / 45.6 fs.
Run time: the whole `phase_noise` row, 3 corners, 10 s wall with 3 jobs on a quiet machine (3.3 s for one
corner); 1.5-2.5 min per corner at load ~30.
Caveat to teach: Leeson with F from a static bias point ignores the cyclostationary modulation of the
device noise over the period (the device conducts a fraction of the cycle), so it is an estimate; the
transient cross-check measures part of it (next section).

## 4. Transient cross-check (row `phase_noise_tran`)
Stage 1 (bench `vco_tb-trnoise`, through vco.sym): `.noise` across the tank, dec 10 from 100 kHz to 20 GHz,
and f0/A from a 10 ns kicked transient. Stage 2 (`vco_trnoise_post.py`):
1. one trnoise current source per noisy non-tank instance between its own terminals (MOS drain-source,
   resistor end to end; ports mapped to the bench nets), the tank loss lumped into ONE differential source
   at the tank port (passive and thermal: stationary, so the port equivalent is exact); MIMs left out
   (their share of the total at f0 is recorded, < 0.1 %);
2. S_k = v_k²/|Z_k|² with Z_k from `.ac` with a unit current at the same terminals, fitted S_w + K/f
   (100 kHz-10 GHz), sized as in section 2, NT = 20 ps (flat to 25 GHz, above 2 f0);
3. noise power raised by 20 dB (jitter variance is linear in the noise power while the noise stays small:
   phase noise is still 60+ dB below the carrier at the offsets used) so that the timing jitter stands far
   above the solver's timing error; fixed seed 11; 200 ns free-running after the 1 mA kick;
4. rising zero crossings of v(gp)-v(gn) after 10 ns; accumulated jitter sigma_t²(N T) for N = 1..32, fit
   a + c tau (a absorbs white timing noise and solver error), h = c f0², L_tran(1 MHz) = 10 log(h/df²) - 20 dB.
   The phase PSD of the crossing times (Welch) is plotted over the Leeson curves.

Expected difference: Leeson's 2FkT/P_sig counts amplitude and phase noise alike; a zero-crossing measure
sees the phase part only: **L_tran = Leeson - 3 dB** when Leeson's other inputs hold. Beyond that:
(a) the static-bias noise levels are kept constant over the cycle in the transient too (trnoise is
stationary), so the cyclostationary reduction of the core devices' noise is NOT measured here; what the
transient does measure is the real large-signal phase response (the impulse sensitivity of each injection
point over the cycle, including the tails' noise near 2 f0 and the divider's), the large-signal Q and
amplitude, and 1/f up-conversion (absent from Leeson with fc = 0); (b) statistics: the estimate's 1-sigma
is sqrt(2/(crossings/32)) on the variance at the longest window.
**Pass: |L_tran - (Leeson - 3 dB)| <= 3 dB + 3 sigma** of the estimate (3 dB: the budget for (a), stated
before measuring; not widened afterwards).

Measured at typ (Vtune 0.6 V; same VCO as section 3; stage 2 20 s wall on one core of the idle machine,
13 min at load ~40). Leeson from the same lin sweep: -113.0 dBc/Hz.

| transient run | L_tran(1 MHz) | tran - Leeson | expected | pass rule abs(diff+3)-tol |
| --- | --- | --- | --- | --- |
| white + 1/f sources, run A | -107.8 dBc/Hz | +5.1 dB | -3 dB | +1.7 dB: FAIL |
| white + 1/f sources, run B (same deck) | -109.0 dBc/Hz | +4.0 dB | -3 dB | +0.6 dB: FAIL |
| white parts only | -108.3 dBc/Hz | +4.7 dB | -3 dB | +1.3 dB: FAIL |

(tolerance 3 dB + 3 x 1.13 dB = 6.4 dB; 719 crossings.) Full `ubrio ref lab4` on the idle machine (29 s wall,
3 jobs, all rows and corners; one realisation each): L_tran typ -108.9 / ff -105.4 / ss -109.7 dBc/Hz against
Leeson -113.0 / -113.2 / -112.8: tran - Leeson +4.1 / +7.8 / +3.1 dB; rule typ +0.65 FAIL, ff +4.4 FAIL,
ss -0.35 pass. The `phase_noise_tran` row therefore FAILS and `ubrio ref lab4` reports FAIL (10/12 points):
Leeson's margin to -102 dBc/Hz (10.8 dB) is larger than the worst transient excess (7.8 dB at ff, where the
transient itself reads -105.4 dBc/Hz, still inside the limit). **The cross-check does not pass its stated rule**:
the transient reads 4-5 dB ABOVE Leeson, 7-8 dB above the phase-only expectation. Not explained yet, stated
as found: (1) it is not 1/f up-conversion (white-only sources read the same within the run-to-run spread);
(2) sigma_t² grows by ~2.6x per doubling of tau over 0.2-6 ns (2x for pure 1/f² noise): a
frequency-noise mechanism beyond Leeson's linear tank model, most likely amplitude-to-phase conversion in
the varactors (the tank swing is 2 V peak-to-peak differential across them) or the static-bias noise levels
being too high for the tails/core over most of the cycle (stationary trnoise, section 4 (a)); a run without
the +20 dB scale, or with the tank source alone, would separate them (not done).
(3) **Seeds do not repeat**: the same deck gave run A and run B; `setseed` in .control, `.options seed=11`
and `set rndseed=11` in .spiceinit all gave different waveforms on two runs here (ngspice-45). "Fixed seed"
therefore fixes nothing for trnoise on this build: robustness comes from averaging and the tolerance.
## 5. What a team hands in and how it is scored
A team folder holds their VCO (`vco.sch`, `vco.sym`, pins as ours) and `results.yaml` with their own f0,
amplitude, Rp, Q, F, L(1 MHz), FoM and jitter at fL = 5 MHz (format in `cace/scripts/score.py`).
`ubrio check lab4 DIR` screens the folder, copies it, and runs the whole datasheet on their block; the row
`hand_in` (typ) runs `vco_tb-noise` on it and `handin_post.py` reads `<block_dir>/results.yaml` (the runner's
reserved condition `block_dir` is the team copy) and scores it with `score.py` against OUR measurement:
agreement within 2 % (f0), 20 % (amplitude), 15 % (Q, Rp), 1.5 dB (F), 2 dB (L, FoM); their jitter must
follow from their own L by eq. (9) within 3 %; the -102 dBc/Hz limit on our number (13 points in all; the
row passes only with none lost). In `ubrio ref lab4` there is no results.yaml: our measurement is scored
against itself, a plumbing check only. Cases: `tests/cases/lab4_good` (the committed lab-3 VCO and
figures a careful team would report: 13/13) and `tests/cases/lab4_bad` (same VCO; F of the tank alone,
Q too high, jitter not from their L: loses Q, F, L, FoM and jitter), run by `tests/test_lab4_vco.py`;
`tests/cases/lab4_score/` checks score.py alone.

## Reproduce
    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
    .venv/bin/ubrio ref lab4 --jobs 3 --timeout 1800                 # all rows, typ/ff/ss; plots in labs/lab4_noise/plots
    .venv/bin/ubrio ref lab4 --only phase_noise                      # Leeson rows only (seconds on a quiet machine)
    .venv/bin/ubrio check lab4 tests/cases/lab4_good --only hand_in  # a team hand-in
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_sizing.py cg --corner typ --seeds 1,2 --t-stop 2.5e-6
    PYTHONPATH=src .venv/bin/python -m pytest -q tests/test_phasenoise.py tests/test_psd.py tests/test_lab4_vco.py
