# Lab 4 — phase noise and jitter (handout)

Status (2026-12-16): method, Python functions, trnoise sizing and its check on a test stage are done
and measured. The VCO bench (`cace/vco_noise.yaml`, `cace/templates/vco_tb-noise.sch`,
`cace/scripts/vco_noise_post.py`) is a **DRAFT that has never run**: the lab-3 VCO
(`labs/lab3_vco/xschem/vco.sch`) did not exist yet. No VCO phase-noise figure is claimed here.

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
1.25 dB; with the 1/f term it is 1.8 dB for that run length. The CI test runs 5 us and judges 10 MHz..5 GHz.
ff / ss (20 us, same method; Vg 0.741 / 0.829 V for 1 mA), transient / .noise:

| band | ff | ss |
| --- | --- | --- |
| 1-3 MHz | -1.40 dB | -1.09 dB |
| 3-10 MHz | +0.09 dB | -0.59 dB |
| 10-100 MHz | -0.28 dB | -0.40 dB |
| 0.1-1 GHz | +0.02 dB | -0.16 dB |
| 1-5 GHz | -0.04 dB | -0.26 dB |

All bands of all three corners lie within the tolerance even without the 1/f term.

## 3. Leeson on the VCO (bench `vco_tb-noise`, DRAFT)
At the static bias point (a DC operating point never oscillates) `.noise` across the tank gives
F = S_total(f0)/S_tank(f0): both are read at the same tank port, so the (possibly negative-resistance)
transimpedance cancels and no damping is needed. The tank-loss part is the sum of the contributions of
the tank's instances; G_tank = S_tank/|Z|²/(4kT) is the loss conductance behind that thermal noise;
Q = w0 (dB/dw)/(2 G_tank) from `.ac` at the same bias; the amplitude and f0 come from a kicked transient.
**Contract with vco.sch** (names read from the text of the vco.sch that landed at the end of this session - instances L1, MVp/MVn, nets gp/gn, symbol pin order - not yet netlisted or simulated; the C1/C2 divider caps are not counted as tank loss): tank nets `gp`/`gn` (as drawn in lab3 vco.sch); inductor
instance `XL*`, varactors `XMV*`, tank MIMs `XCT*`; subcircuit pin order VDD VSS VTUNE IREF OUTP OUTN.
Limit: L(1 MHz) <= -102 dBc/Hz (spec/specification.yaml, row phase_noise_dbc_hz) at typ, ff, ss.
Caveat to teach: Leeson with F from a static bias point ignores the cyclostationary modulation of the
device noise over the period (the device conducts a fraction of the cycle), so it is an estimate; the
transient cross-check measures it.

## 4. Transient cross-check (planned, not run)
Free-running VCO with the sized sources (F times larger noise than Leeson's tank loss alone),
sources scaled by a stated factor (e.g. +20 dB: jitter variance is linear in noise power while the
noise stays small) so that the accumulated jitter over 50-200 ns stands above the solver's timing
error; rising zero crossings of v(OUTP)-v(OUTN) -> sigma_t(tau) -> h = c f0² -> L(1 MHz) = 10 log(h/1e12)
minus the scale factor. Expected differences from Leeson: cyclostationary noise (the transient is lower
when devices conduct near the zero crossings only), 1/f upconversion (transient higher at small
offsets), Q at the static bias vs large-signal Q, and the amplitude noise that Leeson lumps in (-3 dB).

## 5. What a team hands in and how it is scored
Their VCO (`xschem/vco.sch`) and `results.yaml` with their own f0, amplitude, Rp, Q, F, L(1 MHz), FoM and
jitter at fL = 5 MHz (format in `cace/scripts/score.py`). We run `vco_tb-noise` on their VCO and
`score.py results.yaml ours.yaml`: agreement within 2 % (f0), 20 % (amplitude), 15 % (Q, Rp), 1.5 dB (F),
2 dB (L, FoM); their jitter must follow from their own L by eq. (9) within 3 %; the -102 dBc/Hz limit is
judged on OUR number (worst corner). Test cases: `tests/cases/lab4_score/`.

## Reproduce
    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_sizing.py cg --corner typ   # ~2.5 min idle machine
    .venv/bin/python labs/lab4_noise/cace/scripts/plots.py build/lab4/trnoise_cg_typ build/lab4/plots
    PYTHONPATH=src .venv/bin/python -m pytest -q tests/test_phasenoise.py tests/test_psd.py
