# Lab 4 — phase noise and jitter (handout)

Status (2026-12-16): runs on the real VCO. `ubrio ref lab4` measures Leeson's inputs, L(1 MHz), FoM and
loop jitter at typ/ff/ss (`phase_noise`), the transient-noise cross-check with its decomposition rules and
the varactor-bias FM (`phase_noise_tran`, section 4) and the hand-in scoring row (`hand_in`). The block is
the lab-3 VCO: `xschem/vco.sch` and `vco.sym` here are symbolic links to `labs/lab3_vco/xschem/` (git mode
120000: one block, one source; the datasheet's `paths.schematic` points there too; the runner netlists it on
its own and the benches place it through `vco.sym`, so a revision of the VCO is picked up as is).
**Read section 4.4 first**: the varactor bias network frequency-modulates the VCO. Before the lab-3 fix of
2026-12-16 (RF + MOS-cap low-pass on the divider's noise, feeds kept at 15.5 kohm) it read -101.8/-101.7/-102.1
dBc/Hz at 1 MHz (typ/ff/ss), above Leeson by 10 dB and at the limit by itself; now -104.0/-103.9/-104.4. The spec
row L(1 MHz) <= -102 dBc/Hz is now judged on the VCO's whole phase noise, Leeson + varactor-bias FM summed as
powers: **-103.5/-103.4/-103.8 dBc/Hz, 1.4 dB margin at the worst corner (ff)** (row `phase_noise_tran`,
`l_total_dbc_hz`); Leeson alone (-112.7/-113.0/-112.4) stays judged in `phase_noise`. `ubrio ref lab4`: 12/12.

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
- Free-running 1/f² oscillator: sigma_t²(tau) = h tau / f0² (accumulated jitter over a delay tau, the
  absolute jitter of eq. (8), line 115),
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
came from one 5 us run; two averaged runs halve the Welch variance at the same CPU. Note (section 4.2): the
seed does not make ngspice-45 trnoise repeat, so here the margin, not the seed, is what makes it robust; the
VCO cross-check therefore plays numpy waveforms with explicit seeds instead (bit-identical reruns).
Linear interpolation between the NT samples shapes the PSD by sinc⁴(f NT) (-0.1 dB at 3 GHz for NT 20 ps:
the 1-5 GHz band above; -1.2 dB at 5 GHz for NT 40 ps).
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

Measured (`ubrio ref lab4 --jobs 4`, 2026-12-16 12:10, 3.5 min, Vtune 0.6 V, IREF 200 uA; the lab-3 VCO as
landed: C1 10x10 um, AC-coupled varactors, feeds RGp/RGn 15.5 kohm from vbf, RF 15.5 kohm + MCB ~30 pF low-pass;
tank = L1, MVp/MVn, CCp/CCn, RGp/RGn):

| figure | limit (brief) | typ | ff | ss |
| --- | --- | --- | --- | --- |
| L(1 MHz), Leeson | <= -102 dBc/Hz (<= -102 dBc/Hz at 1 MHz) | -112.7 | -113.0 | -112.4 |
| L(1 MHz), Leeson + varactor-bias FM (4.4) | <= -102 dBc/Hz (<= -102 dBc/Hz at 1 MHz) | -103.5 | -103.4 | -103.8 |
| F (linear) | report | 3.89 | 4.23 | 3.59 |
| Q (static bias, dB/dw) | report | 16.4 | 16.1 | 16.6 |
| Rp differential | report | 3.05 kohm | 3.02 kohm | 3.07 kohm |
| A (peak differential, tank) | report | 0.965 V | 0.939 V | 0.964 V |
| P_sig | report | 153 uW | 146 uW | 151 uW |
| f0 | report | 5.244 GHz | 5.261 GHz | 5.219 GHz |
| P_dc (oscillating) | report | 4.19 mW | 4.63 mW | 3.76 mW |
| FoM (Leeson) | report | -180.8 dB | -180.8 dB | -181.0 dB |
| jitter, 1st order fL 5 MHz (Leeson) | report | 56.0 fs | 53.5 fs | 58.1 fs |
| jitter, type 2, zeta 0.707, fn 5 MHz (Leeson) | report | 47.1 fs | 45.0 fs | 48.9 fs |

Leeson's margin to the limit: 10.4 dB at the worst corner (ss); the whole phase noise's (the judged sum): 1.4 dB
(ff). The low-pass carries no RF, so Leeson's inputs are those of the VCO before it (-112.6/-113.0/-112.4). A
variant with the feeds halved as well (7.78 kohm, measured: judged sum -105.3/-105.2/-105.6) loads the tank (Rp
2.81 kohm, -0.5 dB on Leeson) and costs lab 2's start-up current row at ss (section 4.4); not kept. FoM and jitter above
are Leeson's (white 1/f² noise); the varactor-bias FM is low-pass (section 4.4) and is not folded into them.
The earlier table of this section (working tree of 04:00, C1 11x11 um) read -113.0/-113.2/-112.8.
Largest "rest" contributions at f0 (typ): the two tail transistors 20 % each, the two core devices 12 % each;
the tank is 23 % of the total.
The committed lab-3 VCO (commit 109d59c, copied as tests/cases/lab4_good) reads at typ: L -113.7 dBc/Hz,
F 3.57, Q 15.0, Rp 2.48 kohm, A 0.936 V, f0 4.821 GHz, FoM -181.2 dB, jitter 54.2 / 45.6 fs.
Run time: the whole `phase_noise` row, 3 corners, 10 s wall with 3 jobs on a quiet machine (3.3 s for one
corner); 1.5-2.5 min per corner at load ~30. Whole `ubrio ref lab4` (all rows, 3 corners, `--jobs 3`, pinned to
3 cores, machine load ~5): 5 min 5 s wall, 850 CPU s (2026-12-16).
Caveat to teach: Leeson with F from a static bias point ignores the large-signal (time-variant) transfer of
every noise source over the period (the core conducts a fraction of the cycle), the large-signal tank and
amplitude-to-phase conversion, and any low-frequency noise that modulates the tank (the varactor bias): the
transient cross-check measures the first three (+2.4..+6.8 dB on the white part) and `bias_fm.py` the last
(section 4).

## 4. Transient cross-check (row `phase_noise_tran`)
### 4.1 Method (as now implemented)
Stage 1 (bench `vco_tb-trnoise`, through vco.sym): `.noise` across the tank, dec 10 from 100 kHz to 20 GHz,
and f0/A from a 10 ns kicked transient. Stage 2 (`vco_trnoise_post.py`):
1. Leeson at the same corner and bias by the code of section 3 (same lin sweep).
2. Sources: one per noisy two-terminal instance between its own terminals (MOS drain-source, resistor end to
   end), **including the varactor feeds RGp/RGn and the divider RB1/RB2**; the rest of the tank (kit
   inductor, MOS varactors, coupling MIMs) is one differential white source at the tank port, sized so that
   the whole tank gives 4kT G_tank at f0 (Leeson's tank). Other MIMs left out (0.08 % of the total at f0).
3. S_k = v_k²/|Z_k|² with `.ac` on the **same grids** as the `.noise` runs; white level = S_k(f0) from the
   lin grid minus the 1/f part; K from a white + 1/f fit over 100 kHz-1 GHz.
4. Waveforms from numpy (`ubrio.psd.noise_samples`) with **explicit seeds** (11 and 12 for the whole VCO,
   13, 14, 15 for the tank alone, pooled; recorded in `trnoise.json`), 20 ps samples pre-emphasised for the sinc⁴ droop of
   linear interpolation (flat to 20 GHz: DC, f0, 2 f0, 3 f0), first sample 0 (the operating point sees no
   noise), noise power +20 dB, all played by one XSPICE `filesource`. Rerunning a deck gives a
   bit-identical waveform (checked: `cmp` of two runs of `tr_s11.cir`).
5. A **noiseless twin** (same deck, no source) runs beside them. d_k = t_k(noisy) - t_k(twin) of the rising
   zero crossings of v(gp)-v(gn) after 10 ns (paired from whichever list starts later: a crossing within a
   jitter of the 10 ns cut may fall on either side of it; the first pairing raised a false "period lost" at ff,
   tank seed 19); sigma²(N) = var(d_{k+N} - d_k), N = 1..32 (the absolute
   jitter of eq. (8), `winkler_ihp_sige_lna_low_jitter_osc.txt` line 115, of the noise alone), fitted as
   a + c tau + b tau²: a = white timing noise and solver error, **c = white frequency noise = the 1/f² part
   of L that Leeson describes**, b = frequency noise correlated over more than the 6 ns window (varactor-bias
   FM below its ~7 MHz corner, flicker): h = c f0², L_tran(1 MHz) = 10 log(h/df²) - 20 dB.
6. `bias_fm.py`: K_VTUNE of the oscillating VCO (two noiseless transients at Vtune ± 20 mV) and `.noise` of
   the summed varactor-gate voltages give the varactor-bias FM at 1 MHz (section 4.4), reported.

### 4.2 What was wrong with the first cross-check (+3..+8 dB above Leeson, strict xfail until now)
Measured one by one at typ on the same stage-1 data:
| defect | evidence | effect on the old reading |
| --- | --- | --- |
| **deterministic drift read as jitter** | the old deck with every noise source removed: period 194.77 → 194.84 ps over 10-150 ns (the feeds RG·CC ≈ 21 ns still settle) and "accumulated jitter" 25, 49, 95, 187, 365, **703 fs** at N = 1..32 (noisy run: 803 fs). | the main error: the difference with the twin takes the old run from -108.7 to -110.7 dBc/Hz |
| expectation "Leeson - 3 dB" | Leeson's 2FkT/Ps already is the phase-only part (for F = 1 it equals the ISF result kT/(R C² A² Δω²) of a sinusoidal tank, Gamma_rms² = 1/2): expected 0 dB, not -3 | the rule aimed 3 dB too low |
| `.ac` grid ≠ `.noise` grid | `ac dec 10 1e5 1.99526e10` gives 53 points spread to the stop, `.noise` 54 points at exact 10^(1/10) steps: up to 0.077 decade apart; |Z| was interpolated across the Q = 16 resonance | resistor levels at f0 read +1.7..+1.8 dB (they are 4kT/R at 2.6 and 10 GHz); tank fitted with a fake K = 7.3e-16 A² |
| feeds lumped into the tank port, divider sized 0 | RG's noise only reached the port, where the inductor shorts low frequencies; RB1/RB2 fitted white = 0 | the varactor-gate noise (section 4.4) was missing |
| trnoise bandwidth | linear interpolation between NT samples: PSD droop sinc⁴(f NT) (measured flat with pre-emphasis, `tests/test_psd.py`); NT 40 ps: -1.2 dB at f0, -5 dB at 2 f0 | device noise near f0/2f0 under-driven |
| seeds | ngspice-45 prints "Seed value for random number generator is set to 11" for `.options seed=11`, yet the trnoise stream differs on every run (also with `setseed`, `set rndseed`) | not repeatable: now numpy waveforms |
| run time | ngspice-45 starts 2 OpenMP threads; on a loaded machine the idle one spins: a 150 ns run took 6 min 40 s, 53 s with `OMP_WAIT_POLICY=passive` / `set num_threads=1` (now in every lab-4 deck) | CI time |

### 4.3 Decisive experiments (typ, Vtune 0.6 V; seeds 1, 2, 3; `trnoise_decompose.py`)
Measured on the VCO of 04:00 (before the bias low-pass: divider RB1/RB2 straight to RGp/RGn 15.5 kohm). On the
current VCO the script's "divider" group holds RB1/RB2 and the low-pass RF and MCB (MCB, drain = source = bulk
on VSS, has no drain-source source: listed so the group names the whole bias network); not re-run.
Sources switched on group by group (cumulative); Leeson for the same subset = L_tank(F = 1) + 10 log F_subset
(F_subset from `.noise` at f0). Added power per group in 1e-12/Hz (linear L at 1 MHz):

| sources on | Leeson (subset) | transient (white FM) | tran - Leeson | seeds | added: Leeson | added: transient | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tank (inductor, varactors, MIMs) | -119.3 | -117.4 | +1.8 | -117.6, -117.7, -117.0 | 1.18 | 1.81 | 1.5 |
| + feeds RGp/RGn | -119.3 | -115.8 | +3.4 | -115.8, -116.0, -115.7 | 0 (in the tank) | 0.81 | - |
| + divider RB1/RB2 | -119.3 | -115.6 | +3.7 | -116.0, -115.1, -115.7 | 0 | 0.15 | - |
| + loads RL, degeneration RD | -118.2 | -113.5 | +4.6 | -113.9, -113.4, -113.3 | 0.34 | 1.66 | 4.8 |
| + core devices | -115.4 | -111.4 | +4.0 | -111.2, -111.1, -112.0 | 1.36 | 2.81 | 2.1 |
| + tails and mirror (all) | -113.0 | -108.7 | +4.3 | -108.6, -108.8, -108.6 | 2.16 | 6.38 | 3.0 |

(The tank row's transient carries the tank without RG's 9 % at f0, which comes with the feeds row.)
- **Tank alone, the passive stationary check**: +1.8 dB over Leeson(F = 1), outside the estimator's spread
  (0.45 dB per run as first measured; 0.65 dB on 24 runs, section 4.5: still outside). Not a defect: `isf_measure.py` measures the tank port's large-signal impulse sensitivity
  (5 fC, 16 phases, phase read 2-5 and 30-40 periods later against a twin): Gamma/q peaks at 7.6e12 rad/C
  where Leeson's q_max = (dB/dw / 2) A = 1.71e-13 C implies 5.8e12, and L_tank(ISF) = S_i <(dphi/dq)²> /
  (8 pi² df²) = **-117.4 dBc/Hz** (early) / -116.6 (late: the amplitude disturbance keeps moving the phase
  while it relaxes, AM-to-PM, +0.75 dB) against the transient's -117.4. The large-signal Colpitts tank
  (oscillating at 5.13 GHz where the static resonance is 5.41 GHz) stores less charge per volt than the
  small-signal susceptance slope says: Leeson's Q·P_sig is 1.9 dB optimistic **for this topology**.
- **Active and resistive sources** act 2-5x more strongly than their static share (last column): stationary
  sources injected through the switching core (the device conducts a fraction of the cycle; off, its
  drain-source current and the tail/RD currents are no longer shunted by its gm and go into C1/C2 and the
  tank) and tail noise near 2 f0 reaching the tank through the common source node. This is the
  linear-time-variant physics Leeson's static F cannot see. What this transient does **not** include is the
  cyclostationary *reduction* of the core devices' own noise while they are off (the sources keep their
  static level all cycle): the core row is an upper bound for that group.
- 1/f: white-only against white + 1/f, seeds 21-24 at ff: -106.5 vs -106.1 dBc/Hz (0.3 dB, inside the
  spread): no measurable flicker up-conversion in the white-FM part of this 150 ns method.
- Spread: the per-run scatter is 0.1-0.5 dB at typ, **0.9 dB at ff** (4 seeds; the bias FM's slow part is
  larger there); the a + c tau + b tau² fit halves it against the earlier a + c tau fit (1.3 dB at ff).
  Re-measured with more seeds (section 4.5, 7.78 kohm variant): whole VCO 0.59 dB per run, tank alone 0.65 dB.

### 4.4 Varactor-bias FM: the largest term, outside Leeson and outside a 150 ns transient
The feeds RGp/RGn and the bias network behind them put thermal noise on the varactor gates below the feed corner
1/(2 pi RG (CC + Cvar)); the gate voltage moves the tank capacitance: narrow-band FM,
L(df) = (K_VTUNE/2)² S(vgp + vgn) / (2 df²) (each gate moves its varactor's Vgs as VTUNE moves both).
`bias_fm.py`, reported by the row as `l_bias_fm_dbc_hz`.

**The fix (lab 3, 2026-12-16).** Before it, RGp/RGn (15.5 kohm) hung straight from the divider node vb (5.2 kohm
behind CB, 0.6 pF); at 1 MHz the gates saw both the feeds' and the divider's thermal noise, S(vgp + vgn) =
8.1e-16 V²/Hz (typ): 2 x 4kT x 15.5 kohm = 5.1e-16 from the two feeds (independent) and 4 x 4kT x 5.2 kohm =
3.4e-16 from the divider (common to both gates). Now the feeds hang from a new node vbf, vb low-passed by RF (rppd
l = 60 um, 15.5 kohm) into MCB (sg13_lv_nmos 10/10 um x 30, gate on vbf, d/s/b on VSS: a ~30 pF MOS capacitor,
12 fF/um²): corner 1/(2 pi 15.5 kohm 30 pF) = 0.34 MHz. At 1 MHz the divider's and RF's noise is divided by
~(1 MHz / 0.34 MHz)² ≈ 9: S(vgp + vgn) = 4.9e-16 V²/Hz at typ, 2.2 dB less, which is the whole change in L_bias
(K_VTUNE 808 -> 806 MHz/V). What is left is the feeds' own noise. Halving them (7.78 kohm; measured by a
colleague: -106.3/-106.1/-106.8 dBc/Hz) loads the tank (lab 1's lowest Rp 2170 -> 2035 ohm) and lab 2's start-up
current then fails at ss (529 uA > 500 uA): not kept. Raising them instead helps only far above 1/(w C) ~ 100 kohm
(~1 Mohm, not a straight rppd). `bias_fm.varactor_gates` skips a MOS with drain = source = bulk (MCB is a fixed
capacitor, not a varactor).

| corner | K_VTUNE (oscillating, 0.6 V) | S(vgp+vgn) at 1 MHz (from L_bias) | L_bias(1 MHz) | before the fix | Leeson | Leeson + L_bias (judged) |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 806 MHz/V | 4.9e-16 V²/Hz | **-104.0 dBc/Hz** | -101.8 | -112.7 | **-103.5** |
| ff | 954 MHz/V | 3.6e-16 V²/Hz | **-103.9 dBc/Hz** | -101.7 | -113.0 | **-103.4** |
| ss | 683 MHz/V | 6.2e-16 V²/Hz | **-104.4 dBc/Hz** | -102.1 | -112.4 | **-103.8** |

(The "before" column is the colleague's run of the same day on the pre-fix VCO; the table that stood here first,
-102.6/-102.4/-103.0, belonged to the 04:00 VCO.) The formula was checked, on the 04:00 VCO, by a 1 us transient
with the four bias-network sources only (seed 5, +20 dB): the frequency noise of the crossings read -0.8 / +0.3 dB
against it in the 1-3 / 3-8 MHz bins (1 and 2 Welch bins, ±3 dB each), -2..-3 dB at 8-50 MHz; not re-run on the
low-pass VCO. A 150 ns run cannot show it at 1 MHz (its lowest frequency is 6.7 MHz and this FM is low-pass): in
the fit it lands in b tau².

**How the spec row is judged now.** The brief's row is the VCO's phase noise at 1 MHz, not Leeson's model of it.
A designer holds the whole phase noise against -102 dBc/Hz, and with the bias FM measured there is no reason to
leave out a term that is 6 dB larger than Leeson's (and was at the limit by itself before the fix). The two terms
come from independent sources in different bands (white noise near f0 through the tank; low-frequency thermal
noise on the varactor gates), so they add as powers. The datasheet therefore judges `l_total_dbc_hz` =
Leeson ⊕ L_bias against the same spec row (`spec_row: phase_noise_dbc_hz`, limit -102 dBc/Hz unchanged, the
brief's "<= -102 dBc/Hz at 1 MHz" printed beside it); Leeson alone stays judged in `phase_noise` (a weaker
check; the hand-in scoring keeps using our Leeson number). Measured: -103.5/-103.4/-103.8 dBc/Hz, 1.4 dB margin
(ff). The pre-fix VCO would have read -101.5/-101.4/-101.7 and failed the row: the fix was needed.
Reported beside it, not judged: `l_total_tran_dbc_hz` = transient white-FM ⊕ L_bias, -102.7/-102.3/-103.6
(**0.3 dB margin at ff**). It is the pessimistic reading: the transient keeps every source at its static level all
cycle (the core devices' noise is an upper bound, 4.3) and its scatter is ~0.6 dB per run; if a later VCO brings
this figure to the limit, the lab-3 designer should know before the judged sum does.

### 4.5 Pass rules of `phase_noise_tran` (restated after the measurements above; not tuned per run)
The first rule (|tran - (Leeson - 3 dB)| <= 3 dB + 3 sigma) was set before measuring; two of its premises
were wrong (the -3 dB, and that Leeson's static F would describe the large-signal circuit), so it was
replaced, with the reasons, by two rules that can fail. These are **method rules** (is the estimator right?),
not specification limits; the spec row is section 4.4's.

**Rule 1 restated again (2026-12-16, after the bias fix), with the reason.** Its first form used one seed (13) and
a per-run sigma of 0.45 dB from 3 seeds at typ. On the first low-pass variant (feeds halved, 7.78 kohm)
`ubrio ref lab4` then failed it at ss by 0.12 dB: seed 13 read -0.57 dB where the other seeds read 0.6-2.0.
Re-measured on that variant with 8 seeds per corner (13-20, tank alone, transient minus Leeson(F=1), dB;
`trnoise.json` seeds recorded, numpy generator per seed; the per-run sigma is the estimator's, not the variant's):

| corner | per seed 13, 14, ..., 20 | mean | sd |
| --- | --- | --- | --- |
| typ | 1.45, 2.08, 2.38, 1.86, 0.58, 0.56, 1.98, 1.70 | 1.57 | 0.68 |
| ff | 1.51, 2.14, 2.07, 1.14, 0.85, 1.23, 1.96, 1.76 | 1.58 | 0.48 |
| ss | -0.57, 1.98, 1.52, 1.28, 0.64, 0.61, 1.26, 1.26 | 1.00 | 0.77 |

Pooled per-run sigma 0.65 dB (21 degrees of freedom; the 95 % upper bound is 0.93 dB), not 0.45: the first
sigma came from too few runs, so a single seed decided the rule by luck either way (seed 13 at ss is 2.4 sigma
low). Scatter of an n-seed pooled estimate (mean of h), from disjoint groups of these runs: 0.50 dB (n = 2),
0.32 dB (n = 4), i.e. sigma/sqrt(n) as assumed. Restated:
1. **Tank alone** (passive, thermal, stationary: the one source without cyclostationary ambiguity) must
   reproduce the tank's measured large-signal ISF: |L_tank - Leeson(F=1) - 1.9 dB| <= 1.0 dB + 3 x 0.7 dB /
   sqrt(n), with L_tank **pooled over seeds 13, 14, 15** (n = 3: tolerance 2.21 dB; sigma 0.7 = the measured
   0.65 rounded up). Catches an estimator error (the old drift alone is ~10x the tank's variance at 32 periods),
   a wrong tank sizing or a port error of more than ~2.2 dB. Noted, not acted on: the corner means (8 seeds,
   standard error 0.23 dB) sit 0.3 (typ, ff) and 0.9 dB (ss) below the 1.9 dB of the ISF measurement, which was
   made at typ on the 04:00 VCO; the 1.0 dB systematic allowance covers it. Re-measured on the 7.78 kohm variant
   (`isf_measure.py`, 16 phases, 5 fC): ISF early minus Leeson(F=1) **+1.71 dB at typ** (-116.10 vs -117.81),
   **+1.36 dB at ss** (-115.87 vs -117.23); late +2.63 / +2.15. The transient's 8-seed means (1.57, 1.00) follow
   the early ISF within 0.15 / 0.36 dB (1.5 standard errors): the offset itself moved down at ss with the new
   tank, and the estimator agrees with the independent measurement. 1.9 dB is kept as the rule's centre (a
   per-corner centre would be tuning the rule to this VCO); the ss reading sits 0.8 dB inside the 1.0 dB
   allowance before the 3-sigma term.
2. **Whole VCO, white-FM part** within [Leeson, Leeson + 8 dB], each bound widened by 3 x 0.9 dB /
   sqrt(seeds) (two seeds 11, 12: 1.9 dB). Low bound: every group's large-signal transfer measured >= its static
   one, so a reading below Leeson means under-driven sources (sizing, bandwidth, sign). High bound: the
   measured worst corner (+6.8 dB, ff, 04:00 VCO) and 1.2 dB; beyond that Leeson no longer stands for the
   white-noise behaviour of the block. Its sigma re-checked on the 7.78 kohm variant, seeds 11-16 (dB over Leeson):
   typ 2.24, 3.68, 3.64, 3.79, 3.93, 3.74 (sd 0.63); ff 6.67, 5.40, 5.71, 5.31, 6.18, 5.61 (sd 0.52);
   ss 2.84, 1.38, 2.39, 3.25, 2.38, 2.40 (sd 0.62); pooled 0.59 dB (15 dof; 95 % upper bound 0.91). The 0.9 dB
   assumption holds (it is at the upper bound, conservative); kept. Seeds 11, 12 pooled read 0.5 dB below the
   6-seed mean at typ (seed 11 is the low one), inside the widening.

Measured (`ubrio ref lab4 --jobs 4`, 2026-12-16 12:10, the VCO as landed, seeds 11/12 and 13/14/15):
| corner | Leeson | L_tran (seeds 11, 12) | tran - Leeson | rule 2 error | tank alone - Leeson(F=1) (13, 14, 15 pooled) | rule 1 error | L_bias FM | K_VTUNE |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -112.7 | -108.4 | +4.2 dB | -5.7 dB: pass | +1.65 dB | -1.97 dB: pass | -104.0 | 806 MHz/V |
| ff | -113.0 | -107.3 | +5.7 dB | -4.2 dB: pass | +2.09 dB | -2.03 dB: pass | -103.9 | 954 MHz/V |
| ss | -112.4 | -111.0 | +1.4 dB | -3.3 dB: pass | +1.25 dB | -1.57 dB: pass | -104.4 | 683 MHz/V |

`ubrio ref lab4` (all rows, 3 corners, `--jobs 3`): 12/12 points, PASS; 5 min 5 s wall (850 CPU s). The spread
over corners of the white part (+1.4..+5.7 dB) is the large-signal physics of 4.3 changing with the devices (ff:
stronger core, larger Kvco). CI runs typ only (`tests/test_lab4_vco.py::test_trnoise_crosscheck_typ`, no xfail):
stage 2 is now 6 transients of 150 ns (twin, seeds 11, 12, tank seeds 13, 14, 15) on 2 parallel jobs, ~45 s CPU
each, plus the two 25 ns Kvco runs. **Cost of the two extra tank seeds: 2 x ~45 s CPU, one more round of the
2-job pool, ~45-60 s wall in CI** (4 -> 6 transients fill 3 rounds on 2 cores with no idle slot).
Measured with `taskset -c 5,6` (machine load ~4): `test_trnoise_crosscheck_typ` alone 82 s wall / 145 CPU s with
one tank seed, 128 s / 238 CPU s with three (+46 s wall, +93 CPU s); the three lab-4 test files (`tests/test_lab4_vco.py
tests/test_phasenoise.py tests/test_psd.py`, 33 tests): **2 min 35 s wall, 266 CPU s (2-core floor 2.2 min)**. The
earlier 3 min 43 s / 255 CPU s (one tank seed) was taken at load ~13.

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
    .venv/bin/ubrio ref lab4 --jobs 3 --timeout 3600                 # all rows, typ/ff/ss; plots in labs/lab4_noise/plots
    .venv/bin/ubrio ref lab4 --only phase_noise                      # Leeson rows only (seconds on a quiet machine)
    .venv/bin/ubrio check lab4 tests/cases/lab4_good --only hand_in  # a team hand-in
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_sizing.py cg --corner typ --seeds 1,2 --t-stop 2.5e-6
    # section 4, on a stage-1 folder of the cross-check (after `ubrio ref lab4 --only phase_noise_tran`;
    # copy it first, the scripts write decks and waveforms into it):
    R=build/ref/lab4_noise/vco/phase_noise_tran/0                     # 0 typ, 1 ff, 2 ss
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_decompose.py $R --seeds 1,2,3 --jobs 4   # table 4.3
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_decompose.py $R --seeds 21,22,23,24 --groups tails --white
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_decompose.py $R --seeds 13,14,15,16,17,18,19,20 --groups tank --out tank_seeds.json  # 4.5 rule-1 sigma
    .venv/bin/python labs/lab4_noise/cace/scripts/trnoise_decompose.py $R --seeds 11,12,13,14,15,16 --groups tails --out vco_seeds.json       # 4.5 rule-2 sigma (all sources)
    .venv/bin/python labs/lab4_noise/cace/scripts/isf_measure.py $R --phases 16                     # tank ISF
    .venv/bin/python labs/lab4_noise/cace/scripts/bias_fm.py $R                                      # table 4.4
    PYTHONPATH=src .venv/bin/python -m pytest -q tests/test_phasenoise.py tests/test_psd.py tests/test_lab4_vco.py
