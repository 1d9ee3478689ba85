# Lab 2 — negative resistance of the common-gate Colpitts half circuit

Datasheet: `cace/negres.yaml` (the limits below are copied from it; the datasheet wins if they differ).
Topology: one half of the differential common-base Colpitts VCO of
`/work/shared/references/voinigescu2000_sige_hbt_vco_20_30ghz.txt`, lines 21-30 (tank in the base,
capacitively loaded emitter, emitter degeneration R_E), with an sg13_lv_nmos in common gate.

## What you build

Block `negres` (`negres.sch` + `negres.sym`), kit devices only (no ideal element):

| pin   | role |
|-------|------|
| G     | tank port = gate. DC comes from the tank's centre tap (the bench: vdd through a 1 H choke) |
| VDD   | supply of the drain load |
| IBIAS | far end of the source degeneration; the tail current is sunk here (bench: ideal sink) |
| VSS   | ground, device bulk |
| OUT   | drain (the buffered output of the VCO) |

Inside: the nmos in common gate, C1 gate–source and C2 source–ground (`cap_cmim`), an `rppd`
degeneration from the source to IBIAS, an `rppd` drain load to VDD.
**Contract:** label the source net `S` (the bench reads `v(x1.s)` to split C1 from C2).
The pin order of the symbol is free; the pin names are not.

Reference sizes (`xschem/negres.sch`): one half of the lab-3 VCO as in `docs/design_vco.md` (sizes
table): M1 sg13_lv_nmos W = 30 x 2 um, L = 0.13 um (`ng=1 m=30`, `rfmode=1` through the kit's
`sg13_lv_rf_nmos` symbol with `model=sg13_lv_nmos`, so gate resistance and NQS are modelled per finger;
the LVS model stays sg13_lv_nmos), C1 cmim 10 x 10 um (11 x 11 until 2026-12-16, changed with lab 3 for layout room), C2 cmim 17 x 17 um, RE rppd 4 x 0.6 um (56 ohm),
RD rppd 4 x 1.5 um (115 ohm); nominal tail 1.8 mA (the VCO's mirror: 9 x 200 uA).

Folder to hand in: `work/teamN/lab2/` holding `negres.sch` and `negres.sym`. Check it with
`ubrio check lab2 work/teamN/lab2`.

## What is measured (benches in `cace/templates/`)

`negres_tb-ac.sch` — 1 A `.ac` current into G, 1–10 GHz:
- **Re{Zin}(5 GHz)** = Re v(g).
- **gm**: a ±1 % step of the tail current in `.dc`, gm = ΔI/Δ(v(g) − v(s)). This works for any
  design (it needs only the label S); PSP's op names are not used because the OSDI op capacitances
  read low (toolchain notes) and instance names are yours.
- **C1eff** = Im{I_in/(v(g) − v(s))}/ω: C1 plus the device's Cgs (and overlap), from the admittance.
- **C2eff** = Im{I_to_ground/v(s)}/ω, with I_to_ground = I_in + I(VDD): C2 plus Csb.
- **theory** = −gm/(ω² C1eff C2eff) and **theory_ratio** = Re{Zin}/theory.
- **Tank loss, from lab 1's measured tank** (datasheet condition `rp_tank` = 2170 ohm): the lowest
  differential Rp of the lab-1 reference — which *is* the VCO's tank: inductor3 w 10 um, s 2.1 um, d 180 um, 4 turns,
  varactors l = 0.3 um 17 x 2 um behind 30 x 30 um coupling caps with 15.5 kohm gate feeds, so **the varactor's
  loss (and the feeds') is included** — over Vtune 0 … 1.2 V in 50 mV steps
  and over typ/ff/ss (lab 1 `tuning`, figure `rp_min_ohm`: typ 2233, ff 2168, ss 2237 ohm; the minimum sits in
  the varactor's C–V transition, f_res ≈ 5.0–5.3 GHz, where the tank Q is lowest, 11.9–12.9).
  At resonance the differential tank loads each half, to its AC-ground centre tap, with G = 2/Rp = 0.92 mS in
  parallel with the port. In series with the port impedance Zin that conductance reads
  **R_tank = (2/Rp)·|Zin|²** (21–30 ohm at 1.8 mA), so
- **margin** = −Re{Zin}/R_tank = −Re{1/Zin}·Rp/2 exactly: the loop gain of the parallel picture
  (`ubrio.measure_negres.tank_series_loss_ohm`), negative when the port is not negative at all.
  It is the half circuit's loop gain against the *whole* tank at its worst Vtune and corner: the earlier
  version of this lab took the inductor's series loss alone (5.96 ohm) and read ~10, which ignored the varactor
  loss and the active capacitance at the port; `docs/design_vco.md` computes 2.15–3.89 on the full VCO tank.

`negres_tb-sweep.sch` — one deck per corner sweeps the tail current over the condition
`ibias_sweep` (10 points, 20 uA – 3 mA, on the one .data line as ib_NN/rz_NN pairs) with `alter`, Re{Zin}(5 GHz) per point, then
`scripts/negres_startup.py` gives the margin at each current (the bench writes Re and Im Zin) and the **current where start-up is
lost** (margin = 1, linear interpolation; `ubrio.measure_negres.crossing_current_a`).
Parameter `margin_vs_ibias` runs the ac bench at the same 10 currents (one run each, all figures).

## Why the formula and the simulation differ (the tolerance)

−gm/(ω²C1C2) assumes the source node sees only C2 and the device is an ideal transconductor.
The simulation is always *less* negative; measured on the reference at 1.8 mA, typ, the ratio is
0.557, and with one cause removed at a time (block edited in /tmp, same bench):

| change (reference, typ, 1.8 mA)                   | ratio |
|---------------------------------------------------|-------|
| as drawn                                          | 0.557 |
| bulk tied to source (no body effect gmb)          | 0.639 |
| drain straight to VDD (no gds·RD, no Cgd Miller)  | 0.603 |
| rfmode=0 (no gate resistance / NQS)               | 0.548 |
| all three                                         | 0.681 |

- **Body effect and gds**: with the bulk on VSS, gmb (1.55 mS at the op) and gds (1.09 mS) act as a
  conductance G ≈ 2.6 mS beside C2 (ωC2 = 12.6 mS). `ubrio.measure_negres.zin_loaded_ohm` with that G
  gives 0.82 of the textbook figure (Re{Z2} = G/(G² + ω²C2²) adds loss, gm·Z1·Z2 shrinks).
- **The rest (0.82 -> 0.56)**: the drain is not an AC ground (RD, Cgd back to the gate), gate–bulk and
  gate–drain capacitance sit at the port outside C1eff, the non-quasi-static delay of gm at 5 GHz, and
  the formula's gm is the static one (tail step; PSP's op gm reads 15.7 mS vs 16.3 mS from the step).
- **Degeneration**: here RE sits in series with a high-impedance tail (one tail per side, as the
  lab-3 design) and does not load S at 5 GHz;
  a tail that is AC ground (a shared differential tail) puts RE beside C2 and costs much more
  (measured on an earlier, 40 um prototype of the reference: ratio 0.63 -> ~0.2 with IBIAS held at AC ground) — which is why RE is there for current
  control and noise (reference, line 30), not for AC gain.
- **Cgs** is not a source of error here: it is measured into C1eff.

Hence the limit **0.45 ≤ Re{Zin}/theory ≤ 1.0**: a ratio above 1 means the formula's inputs are
wrong (C split, gm) or something else supplies negative resistance; below 0.45 the source node is
loaded far more than body effect and gds explain (e.g. degeneration to an AC ground, a missing C2).

## Limits and points (corners typ, ff, ss; spec/corners.yaml)

| parameter        | figure                                    | limit            | points |
|------------------|-------------------------------------------|------------------|--------|
| zin_5ghz         | Re{Zin} at 5 GHz, 1.8 mA                  | ≤ −20 ohm        | 4 (all three rows) |
|                  | Re{Zin} / (−gm/(ω² C1eff C2eff))          | 0.45 … 1.0       |        |
|                  | margin −Re{Zin}/R_tank at 1.8 mA          | ≥ 2.0            |        |
|                  | gm, C1eff, C2eff, theory, R_tank          | reported         |        |
| margin_vs_ibias  | Re{Zin}, margin, gm at 10 tail currents   | reported         | 0      |
| startup_current  | tail current where the margin falls to 1  | ≤ 0.5 mA         | 5      |

The margin limit 2.0 (re-derived for the whole-tank loss; it was 3 against the inductor alone):
- start-up time: with loop gain m the envelope grows as exp(σt), σ = (m − 1)ω/(2Q) (parallel tank, net negative
  conductance (m − 1)G over 2C, and ωC/G = Q). Growing from thermal noise, √(kT/C) ≈ 0.11 mV (358 K, C ≈ 0.4 pF
  per side) to the amplitude lab 1 measures at the VCO's drive (1.26 V differential peak, 0.63 V per side),
  ln(0.63/1.1e-4) = 8.7 e-folds, inside the spec's start-up row (≤ 20 ns) with the highest tank Q of lab 1
  (17.5) at the lowest frequency (4.56 GHz) needs m ≥ 1 + 2·17.5·8.7/(2π·4.56 GHz·20 ns) = 1.53;
- the tank loss is a model (the project's inductor pi model gives the Q; `docs/design_vco.md` discusses a
  silicon Q near 12 instead of 16): a factor 1.3 on the loss (tank Q 23 % below the model) → 1.53 × 1.3 = 2.0.
This is a small-signal figure at 5 GHz against the tank's worst Rp (conservative).

The 0.5 mA limit: start-up must survive a tail current 3.6x below the 1.8 mA design point (mirror
error, corner, a weaker tank). A design whose margin never reaches 1 inside the sweep gets a
"does not start" failure; one whose margin stays above 1 down to 20 uA is asked to extend the sweep.
Consistency with lab 3 (the VCO of `labs/lab3_vco` at 7ee841c — AC-coupled varactors at 2/3 VDD, the
devices of this lab's reference; its `vco_tb-swing` bench at Vtune 0.6 V, 8 ns transient, IREF stepped, run
privately into /tmp): the differential output swing falls with IREF (typ 0.50/0.39/0.30/0.18 Vpp at
70/55/45/35 uA; ss 0.50/0.38/0.26/0.11; ff 0.49/0.39/0.31/0.21). Extrapolating swing² to zero, oscillation
stops near IREF ≈ 30 uA typ, 33 uA ss, 26 uA ff: a tail of ≈ 0.27 / 0.30 / 0.23 mA per side (mirror ratio 9).
Lab 2 at the same tuning point — Rp of lab 1's tank at Vtune 0.6 V: 3126 / 3086 / 3154 ohm typ/ss/ff instead
of the worst 2170 ohm — puts the start-up loss at 0.265 / 0.290 / 0.234 mA: within 4 % of the VCO at every
corner. With the worst-case Rp (the judged figure, Vtune ≈ 0.4 V, where the varactor loss peaks) it is
0.42 / 0.46 / 0.37 mA, i.e. conservative by the ratio of the two Rp. (Near threshold an 8 ns transient is
short for a steady state: the lab-3 numbers are an estimate, not a sign-off.)

## Reference figures (schematic, C1 10 x 10 um, measured 2026-12-16 with the runner, `ubrio ref lab2`; Rp from lab 1 = 2170 ohm)

| figure                          | typ          | ff           | ss           | limit |
|---------------------------------|--------------|--------------|--------------|-------|
| Re{Zin}(5 GHz), 1.8 mA          | −62.9 ohm    | −74.5 ohm    | −52.7 ohm    | ≤ −20 ohm |
| gm (tail step)                  | 16.3 mS      | 17.4 mS      | 15.2 mS      | report |
| C1eff / C2eff                   | 331 / 449 fF | 328 / 408 fF | 338 / 488 fF | report |
| −gm/(ω²C1effC2eff)              | −111 ohm     | −132 ohm     | −93.1 ohm    | report |
| ratio                           | 0.567        | 0.565        | 0.566        | 0.45 … 1.0 |
| R_tank = (2/Rp)·\|Zin\|², 1.8 mA | 28.4 ohm     | 33.4 ohm     | 24.3 ohm     | report |
| margin at 1.8 mA                | 2.22         | 2.23         | 2.17         | ≥ 2.0 |
| largest margin in the sweep     | 2.41         | 2.35         | 2.41         | report |
| start-up lost below (margin 1)  | 445 uA       | 393 uA       | 483 uA       | ≤ 0.5 mA |

The active capacitance at the port, C1eff·C2eff/(C1eff + C2eff) = 191 fF (typ; ff 182, ss 200 fF), is the
fixed capacitance lab 1's reference tank carries per side (cmim 11.2 x 11.2 um) in place of this half circuit.
A smaller C1 makes Re{Zin} more negative but raises |Zin|, and with it the tank's series loss R_tank: the margin
fell from 2.26-2.32 (C1 11 x 11 um) to 2.17-2.23 and the start-up current rose from 457 to 483 uA (ss). A 9 x 9 um
C1 (measured) fails this lab's 0.5 mA row at ss (524 uA), which is why lab 3 stopped at 10 x 10 um.

Team cases: `lab2_good` (m=34, C2 18 x 18 um) passes 9/9 (ratio 0.55-0.56, margin 2.34-2.47, start-up lost
below 386-476 uA); `lab2_bad` (C2 left out) gets 0/9: Re{Zin} = +77..+88 ohm, "never reaches 1: the block does
not start".

## Files

- `xschem/negres.sch/.sym` reference block; `cace/negres.yaml` datasheet; `cace/templates/` benches;
  `cace/scripts/negres_post.py` (theory, ratio, margin), `negres_startup.py` (crossing current),
  `plots.py` (`make_plots(run_dir, out_dir)`: Re{Zin}(f) with the formula; margin vs tail current).
- Pure functions: `src/ubrio/measure_negres.py`, tests `tests/test_measure_negres.py`;
  team cases `tests/cases/lab2_good/` (passes) and `tests/cases/lab2_bad/` (C2 left out: Re{Zin}
  ≈ +80 ohm, never starts).

Reproduce: `export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; ubrio ref lab2; ubrio check lab2 tests/cases/lab2_bad`.
