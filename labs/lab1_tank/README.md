# Lab 1 — the tank

Datasheet: `cace/tank.yaml` (the limits below are copied from it; the datasheet wins if they differ).
The tank is the one of the lab-3 VCO (`docs/design_vco.md`: differential common-gate Colpitts, inductor
centre tap at VDD, inversion-mode MOS varactors). Here it is built and measured on its own.

## What you build

Block `tank` (`tank.sch` + `tank.sym`), kit devices only (no ideal element):

| pin   | role |
|-------|------|
| P     | tank port, positive side |
| N     | tank port, negative side |
| VB    | DC level of the tank nodes: the inductor's centre tap (VDD in the VCO; the benches tie it to `vdd` of the corner) |
| VTUNE | tuning voltage, 0 … 1.2 V, on the varactors' source/drain |
| VSS   | ground: varactor bulk, inductor substrate pin B |

Inside: the kit `inductor3` (centre-tapped spiral, LA = P, LB = N, LC = VB, B = VSS), inversion-mode
varactors drawn from `sg13_lv_nmos` (gate on the tank node, S = D on VTUNE, bulk on VSS; raising VTUNE
lowers C), and `cap_cmim` across P–N if you need fixed capacitance.
Draw varactors with the kit symbol `sg13_lv_rf_nmos.sym`, `model=sg13_lv_nmos`, `rfmode=1` (gate resistance
and NQS: without them the varactor Q reads 200–1000, fiction) and `lvs_model=sg13_lv_nmos`, fingers as
`ng=1 m=N` (rfmode adds one fixed gate resistance per instance: many fingers in one instance read a far
too low Q).

**Contract (instance names):** the inductor is `L1`; the varactors are `M1` (P side), `M2` (N side) and,
if you use a second pair, `M3`, `M4`; MIM capacitors are `C1` … `C4`. The bench switches the capacitors
off *by these names* to measure the inductor's own Q (below). Other names: the tank figures are still
measured, the element-Q parameter (`q_budget`) reads `nan` and earns nothing.
The pin order of the symbol must be the reference's (P, N, VB, VTUNE, VSS; `docs/grading.md`).

Folder to hand in: `work/teamN/lab1/` holding `tank.sch` and `tank.sym`. Check it with
`ubrio check lab1 work/teamN/lab1` (it screens the files, then runs the datasheet at typ, ff, ss).

## Reference (`xschem/tank.sch`): the lab-3 VCO's own tank

| element | size | why |
|---|---|---|
| L1 | `inductor3` w = 10 µm, s = 2.1 µm (kit PCell minimum), d = 180 µm, 4 turns | the VCO's L1 (`labs/lab3_vco/xschem/vco.sch`, `docs/design_vco.md`); project model (`docs/inductor.md`): 6.48 nH differential at 5 GHz (\|Im Y\|), 5.88 nH with the spiral's own capacitance taken out (below) |
| M1, M2 | `sg13_lv_nmos` L = 0.3 µm, 17 × 2 µm (`ng=1 m=17`, `rfmode=1`), gate on VGP/VGN | the VCO's varactors MVp/MVn |
| C3, C4 | `cap_cmim` 30 × 30 µm, tank node → varactor gate | the VCO's coupling caps CCp/CCn |
| R1, R2 | `rppd` w = 1 µm, l = 60 µm (15.5 kΩ), VB → varactor gate | the VCO's gate feeds RGp/RGn |
| C1, C2 | `cap_cmim` 11.2 × 11.2 µm (~191 fF at typ), P → VSS and N → VSS | the capacitance the VCO's active half circuit presents at its gate (below) |

VB is the varactor-gate DC level (and the centre tap: the tank carries no DC current, so the spiral's DC level
changes nothing here). The VCO biases its varactor gates at 2/3 VDD (RB1/RB2 divider, for the thin-oxide
stress) behind the coupling caps; the benches drive VB = `vb_ratio`·vdd with `vb_ratio` = 0.667.

**The C1/C2 stand-in.** In the VCO each gate (tank node) sees the core device's C1 (10 × 10 µm, gate–source)
in series with C2 (17 × 17 µm, source–ground), each with the device's own Cgs, Csb beside it. Lab 2 measures
exactly those on the same half circuit at 1.8 mA: C1eff = 331 fF, C2eff = 449 fF (typ), so the gate sees
C1eff·C2eff/(C1eff + C2eff) = 191 fF (ff 182 fF, ss 200 fF). One cmim per side to VSS of that value
(11.2 × 11.2 µm, scaled by area from 11.5 × 11.5 µm's 200 fF in `.ac` at 5 GHz, typ) replaces the divider; it is lossless, because the divider's
loss and negative resistance belong to lab 2. The drawn divider alone (without the device) would give only
129 fF and put the band ~10 % too high.

## What is measured (benches in `cace/templates/`)

Both benches drive the tank with ideal sources only: `I1` = 1 A (AC) differentially from N into P, so
V(P) − V(N) is Z_diff in ohm; `VB` = vb_ratio·vdd, `VTUNE` and `VSS` are AC ground.

`tank_tb-tune.sch` (parameter `tuning`, one deck per corner): Vtune 0 … 1.2 V (`alter`), large signal in
0.1 V steps (the lab-3 tuning bench's steps), small signal in 50 mV steps:
- **large signal (judged)**: an ideal van der Pol conductance across P–N, i = g·v·(1 − v²/A²) with g = 3 mS
  and A = `vamp` = 1.2 V, makes the tank oscillate at a differential amplitude ≈ A·√(1 − G_tank/g)
  (measured 1.26–1.31 V peak: the VCO's 2.4–2.75 Vpp at its gates, `docs/design_vco.md`); a 1 mA × 100 ps kick
  starts it; **f** = whole periods of V(P) − V(N) after 2 ns of a 4.2 ns transient (as many as surely fit: 8 at 5 GHz;
  2 ps steps, 2 ps step ceiling). The bench element adds no
  capacitance, so f is the tank's own, with the varactor's C averaged over the swing as in the VCO;
- **small signal (reported)**: `.ac` 1–20 GHz (3001 points), f_res where the phase of Z_diff falls through zero,
  Rp = peak |Z_diff|.
Reports the lowest and highest f, **tuning range** (fmax − fmin)/((fmax + fmin)/2), the **peak |df/dVtune|**
between neighbouring steps, f at 0.6 V, the amplitude range, the same three small-signal figures and the
**lowest Rp** over the steps (lab 2 takes it as the tank loss). A step where the tank does not oscillate or has
no resonance writes no figures (failure with the log). Tables per step in `<run>/…_fres.txt` (large signal)
and `<run>/…_fres_ss.txt` (small signal).

Why large signal: an inversion-mode varactor's C–V is abrupt (most of its change within ~0.2 V). A small
probe sees that slope: on this tank 3.2 (ss) – 5.5 (ff) GHz/V peak, although the VCO built on it measures a
peak Kvco near 1 GHz/V (table below) — the tank swings ±0.6 V per side, so the varactor's C is averaged over a
large part of its C–V and the slope flattens. The large-signal bench reproduces the VCO's band (table below;
on the earlier DC-coupled VCO of `docs/design_vco.md`: 4.626–5.315 GHz, 13.87 % at typ against that VCO's
4.640–5.324 GHz, 13.71 %, Kvco 1.16 GHz/V, with a small-signal peak of 4.2 GHz/V). So the four spec rows
(`f_low_hz`, `f_high_hz`, `tuning_range_pct`, `kvco_peak_hz_per_v`), which are properties of the oscillator,
are judged on the tank at the amplitude it oscillates at; the small-signal figures are reported beside them.
(The earlier reference used two varactor lengths to keep the *small-signal* slope under 3 GHz/V; the VCO
uses one length, and so does this tank.)

`tank_tb-ac.sch` (parameters `tank_q` and `q_budget`, one deck per corner and Vtune 0, 0.2 … 1.2 V):
1. coarse `.ac` 1–20 GHz to find the resonance, then 1201 points over ±30 % around it;
2. **f_res** (phase zero), **Rp** = peak |Z|, **Q_bw** = f_res/(f_hi − f_lo) at the −3 dB points of |Z|,
   **Q_phase** = (f_res/2)|dφ/df| at f_res (phase in rad), and their disagreement in % of the mean;
   |Z| and phase go to `<run>/…_z.txt` for the plots;
3. the same sweep with the varactors switched off (`alter` of M1…M4 to a vanishing `mult`): inductor + MIM;
4. again with the MIMs off (C1…C4 to vanishing w, l): the inductor alone between the same ideal sources.
   Differences of the three admittances at f_res give each element's admittance. The spiral carries its own
   capacitance (substrate and inter-turn, in the pi model): Y_L = G_L + j(ωCs − 1/(ωL)) is split by a two-point
   fit of Im Y_L at f_res and 1.25 f_res, and Cs is counted on the capacitive side, where its stored energy is
   at resonance. **QL** = (1/(ωL))/G_L (18.2–18.3 here; |Im Y_L|/Re Y_L reads 15.7–16.5, the figure quoted in
   `docs/design_vco.md`), **Qvar** (both varactor pairs), **Qmim**, **Qcap** (varactors + MIM + Cs);
   without the split the prediction below read 10–15 % under the measured Q on this larger spiral;
   a check that what is left in step 4 is an inductor guards against capacitors that escaped the naming
   contract: the fitted Cs must stay under half the switched capacitance (reference: Cs 19-20 fF, at most
   0.18 of it; a stand-in C1 renamed out of the contract reads 1.16). It replaced "ω·B constant within 10 %
   up to 1.25 f_res", which the spiral's own 20 fF breaks by itself once f_res passes ~5.7 GHz (0.899 at ff,
   Vtune 1.2 V, measured with 7.78 kΩ feeds) — the two-point fit above already books that Cs;
5. the prediction **1/Q_pred = 1/QL + 1/Qcap** (losses add in parallel at resonance) against Q_bw, and the
   **loss shares** G_i/ΣG naming the **limiting element** (1 inductor, 2 varactors, 3 MIM), printed in the log
   (`RESULT` lines) and written to the data line.

The same functions in Python (`src/ubrio/measure_tank.py`: `q_from_bandwidth`, `q_from_phase_slope`,
`q_parallel`, `limiting_element`, …) are tested on RLC tanks with known answers (`tests/test_measure_tank.py`)
and re-measure Q_phase from the wrdata files in the plots (markers) as a cross-check.

Plots (committed reference plots in `plots/`, regenerated by `ubrio ref lab1`, made by `cace/scripts/plots.py::make_plots`): |Z|(f) and
phase families over Vtune per corner; Q_bw, Q_pred, QL, Qvaractor vs Vtune; f_res vs Vtune.

## Limits and why

| parameter | figure | limit | reason |
|---|---|---|---|
| tuning | lowest f (large signal) | ≤ 5.0 GHz | spec row `f_low_hz`: 5.0 GHz inside the range at every corner |
| tuning | highest f (large signal) | ≥ 5.0 GHz | spec row `f_high_hz` |
| tuning | tuning range (large signal) | ≥ 10 % | spec row `tuning_range_pct` |
| tuning | peak df/dVtune (large signal) | ≤ 3 GHz/V | spec row `kvco_peak_hz_per_v`, on the tank at the amplitude it oscillates at (above: the small-signal slope of the same tank is 3–5× the VCO's measured Kvco and is only reported). The stand-in cmim is the core's capacitance; the VCO's bias-dependent part of it dilutes df/dV further |
| tank_q | Q_bw, Q_phase | ≥ 10.1 | Leeson, L(1 MHz) = 10 log[(2FkT/Ps)(f0/(2Q·1 MHz))²] ≤ −102 dBc/Hz (spec row `phase_noise_dbc_hz`) with F = 10 dB (the lab-3 guess for a Colpitts, `docs/design_vco.md`), T = 358 K (ss, 85 °C), f0 = 5 GHz, Ps = V²/(2Rp) at the Rp floor below (1293 Ω) and a differential tank amplitude V = 0.5 V peak (half of the 1.05 V first assumed for lab 3; lab 3 now measures 1.2–1.4 V and this tank's large-signal bench 1.26–1.31 V, which would allow a lower Q: the stricter floor is kept): Ps = 96.7 µW → Q ≥ 10.1 |
| tank_q | Rp | ≥ 1293 Ω | start-up: the common-gate Colpitts half gives at most −G = gm/8 (C1 = C2, ω(C1 + C2) = gm, from −Re Y = ω²C1C2gm/(gm² + ω²(C1 + C2)²), `docs/design_vco.md`); gm = 9.28 /V × 2 mA (gm/Id at the op point of `/work/shared/notes/toolchain.md`, half of the 4 mA core budget, spec row `core_current_a`) = 18.6 mS → 2.32 mS per half. A half sees 2/Rp; loop gain G·Rp/2 ≥ 1.5 (start-up margin over corners) → Rp ≥ 3/2.32 mS = 1293 Ω |
| tank_q | Q methods disagree | ≤ 10 % | both are exact only for frequency-independent loss; a series-R inductor makes G ∝ 1/f² near f0 and skews the −3 dB points. On a lossy L-C with QL = 20, QC = 40 the two agree to 3 % (test); 10 % catches a broken measurement (a sweep that misses a −3 dB point, a second resonance) without failing a correct tank |
| q_budget | 1/Q_pred vs Q_bw | ≤ 10 % | the element split is taken at f_res only while Q_bw integrates over the bandwidth; same reasoning and tolerance |

Element Qs, loss shares, limiter, tank C and L are reported (no limit). Scoring: `tuning` 4 points,
`tank_q` 4, `q_budget` 2; a parameter earns its points only when every figure of it passes at every
corner (typ, ff, ss) and every Vtune step.

## Reference figures (measured 2026-12-16 with the VCO's C1 at 10 × 10 µm, `ubrio ref lab1`; VB = 0.667·vdd; 7 Vtune steps for tank_q/q_budget, x typ/ff/ss)

| figure | typ | ff | ss | limit |
|---|---|---|---|---|
| f lowest / highest (large signal, 1.26–1.31 V diff. peak) | 4.719 / 5.443 GHz | 4.787 / 5.616 GHz | 4.655 / 5.284 GHz | ≤ 5.0 / ≥ 5.0 GHz |
| tuning range (large signal) | 14.25 % | 15.95 % | 12.65 % | ≥ 10 % |
| peak df/dVtune (large signal, 0.1 V steps) | 0.87 GHz/V | 1.01 GHz/V | 0.77 GHz/V | ≤ 3 GHz/V |
| f at Vtune 0.6 V (large signal) | 5.148 GHz | 5.223 GHz | 5.068 GHz | report |
| lab-3 VCO with C1 10 × 10 µm (its `tuning` bench, 0.1 V steps): f low / high, range, Kvco | 4.745 / 5.474 GHz, 14.26 %, 1.21 GHz/V | 4.767 / 5.551 GHz, 15.21 %, 1.35 GHz/V | 4.717 / 5.389 GHz, 13.31 %, 1.24 GHz/V | (comparison) |
| f_res lowest / highest (small signal) | 4.755 / 5.548 GHz | 4.834 / 5.731 GHz | 4.679 / 5.380 GHz | report |
| peak df_res/dVtune (small signal, 50 mV) | 4.26 GHz/V | 5.76 GHz/V | 3.39 GHz/V | report |
| Q_bw (over Vtune) | 11.79–15.52 | 11.98–15.22 | 12.73–15.77 | ≥ 10.1 |
| Q_phase | 11.77–15.51 | 11.97–15.22 | 12.72–15.76 | ≥ 10.1 |
| Q methods disagree | 0.06–0.17 % | 0.06–0.16 % | 0.06–0.12 % | ≤ 10 % |
| Rp (7 steps) | 2.23–3.18 kΩ | 2.24–3.23 kΩ | 2.35–3.14 kΩ | ≥ 1293 Ω |
| lowest Rp, 50 mV steps (lab 2's tank loss) | 2.233 kΩ | 2.168 kΩ | 2.237 kΩ | report |
| QL (inductor, self-C split off) | 18.23–18.34 | 18.25–18.33 | 18.21–18.33 | report |
| Qvar (varactors) | 12.5–58.6 | 17.0–59.8 | 12.4–58.0 | report |
| inductor share of the loss | 65–85 % | 66–83 % | 70–86 % | report |
| Q_pred vs Q_bw | 0.11–0.40 % | 0.11–0.24 % | 0.11–0.48 % | ≤ 10 % |

Verdict: **the inductor limits the tank Q** at every corner and Vtune (limiter = 1); the varactors matter
most in their C–V transition (Vtune ≈ 0.4 V at VB = 2/3 vdd), where their Q drops to 12.6–17 and their loss
share rises to 22–27 %; there the tank Q is lowest (11.9 typ) and so is Rp (2.17–2.23 kΩ), which is what lab 2
must beat. The "MIM" branch's 7–12 % is the 15.5 kΩ gate feeds R1/R2: they stay connected through the coupling
caps when the varactors are switched off, so the split books them there (the cmims' own loss is ~100× smaller).
That loss is real: the VCO has the same feeds.

Test cases: `tests/cases/lab1_good/` (inductor3 w = 10 µm, s = 3 µm, d = 120 µm, 4 turns; varactors
DC-coupled to the tank, M1/M2 L = 0.5 µm 6 × 2 µm, M3/M4 L = 0.13 µm 30 × 2 µm; C1 8 × 8 µm across P–N) passes
every row at typ/ff/ss (4.64–5.36 GHz ss, 14.3–18.8 %, ≤ 1.10 GHz/V, Q ≥ 10.8, Rp ≥ 1.79 kΩ);
`tests/cases/lab1_bad/` (a tiny inductor, d = 100 µm, 2 turns, ~0.86 nH) oscillates at 11.5 GHz and above
(typ) and loses the `tuning` points. Both verdicts are asserted in `tests/test_measure_tank.py`; the reference
itself runs through the datasheet in `tests/test_labs.py`.

Reproduce: `export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; PYTHONPATH=src .venv/bin/python -m ubrio.cli ref lab1`
(about 30 s with `--jobs 3` on a loaded machine), `… check lab1 tests/cases/lab1_good`, `pytest tests/test_measure_tank.py`.
