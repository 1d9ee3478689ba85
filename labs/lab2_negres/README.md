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

Reference sizes (`xschem/negres.sch`, sized for one half of a 5 GHz VCO at ~1.5 mA; to be matched to
`docs/design_vco.md` when the lab-3 design is written): M1 sg13_lv_nmos W = 8 x 5 um, L = 0.13 um
(`ng=1 m=8`, `rfmode=1` through the kit's `sg13_lv_rf_nmos` symbol with `model=sg13_lv_nmos`, so the
gate resistance and NQS are modelled per finger; LVS model stays sg13_lv_nmos), C1 cmim 15 x 15 um,
C2 cmim 18 x 18 um, RE = RD = rppd 4 x 2 um (147 ohm). At 1.5 mA: gate 1.2 V, source ~0.50 V,
IBIAS ~0.28 V (headroom for a mirror), drain ~0.98 V.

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
- **R_tank**: the series loss the negative resistance must cancel, taken from **the inductor model's
  series loss** (our pi model, `models/ubrio_inductor.lib`): the lab-1 reference tank's `inductor3`
  (w 8 um, s 3 um, d 150 um, 2 turns; datasheet conditions `ind_*`) alone in the bench, driven
  differentially with its centre tap grounded; half-circuit series loss R_tank = Re{Z_diff}/2 at 5 GHz.
  The varactor's loss is *not* counted (at 5 GHz the tank Q is inductor-limited, as the reference's
  4 GHz design, line 30), so the margin is an upper bound: keep it well above 1.
- **margin** = −Re{Zin}/R_tank (negative when the port is not negative at all).

`negres_tb-sweep.sch` — one deck per corner sweeps the tail current over the condition
`ibias_sweep` (10 points, 20 uA – 3 mA) with `alter`, Re{Zin}(5 GHz) per point, then
`scripts/negres_startup.py` gives the margin at each current and the **current where start-up is
lost** (margin = 1, linear interpolation; `ubrio.measure_negres.crossing_current_a`).
Parameter `margin_vs_ibias` runs the ac bench at the same 10 currents (one run each, all figures).

## Why the formula and the simulation differ (the tolerance)

−gm/(ω²C1C2) assumes the source node sees only C2 and the device is an ideal transconductor.
The simulation is always *less* negative; measured on the reference at 1.5 mA, typ, the ratio is
0.63, and with one cause removed at a time:

| change (reference, typ, 1.5 mA)                   | ratio |
|---------------------------------------------------|-------|
| as drawn                                          | 0.63  |
| bulk tied to source (no body effect gmb)          | 0.73  |
| drain straight to VDD (no gds·RD, no Cgd Miller)  | 0.69  |
| rfmode=0 (no gate resistance / NQS)               | 0.62  |
| all three                                         | 0.80  |

- **Body effect**: with the bulk on VSS, gmb (~1.2 mS) acts as a conductance beside C2;
- **gds and the drain load**: the source sees gds (~0.8 mS) towards a drain that moves;
  together these put G ≈ 2 mS beside C2 and `ubrio.measure_negres.zin_loaded_ohm` shows the
  resulting loss (Re{Z2} = G/(ω²C2²) ≈ +8 ohm, and a smaller gm·Z1·Z2 term);
- **the rest (~20 %)**: non-quasi-static delay of gm at 5 GHz, Cgd and the gate–bulk capacitance at
  the port, and the static (dc) gm used in the formula.
- **Degeneration**: here RE sits in series with a high-impedance tail and does not load S at 5 GHz;
  a tail that is AC ground (a shared differential tail) puts RE beside C2 and costs much more
  (measured on a prototype of the reference: ratio 0.63 -> ~0.2 with IBIAS held at AC ground) — which is why RE is there for current
  control and noise (reference, line 30), not for AC gain.
- **Cgs** is not a source of error here: it is measured into C1eff.

Hence the limit **0.45 ≤ Re{Zin}/theory ≤ 1.0**: a ratio above 1 means the formula's inputs are
wrong (C split, gm) or something else supplies negative resistance; below 0.45 the source node is
loaded far more than body effect and gds explain (e.g. degeneration to an AC ground, a missing C2).

## Limits and points (corners typ, ff, ss; spec/corners.yaml)

| parameter        | figure                                    | limit            | points |
|------------------|-------------------------------------------|------------------|--------|
| zin_5ghz         | Re{Zin} at 5 GHz, 1.5 mA                  | ≤ −20 ohm        | 4 (all three rows) |
|                  | Re{Zin} / (−gm/(ω² C1eff C2eff))          | 0.45 … 1.0       |        |
|                  | margin −Re{Zin}/R_tank at 1.5 mA          | ≥ 3              |        |
|                  | gm, C1eff, C2eff, theory, R_tank          | reported         |        |
| margin_vs_ibias  | Re{Zin}, margin, gm at 10 tail currents   | reported         | 0      |
| startup_current  | tail current where the margin falls to 1  | ≤ 0.5 mA         | 5      |

The 0.5 mA limit: start-up must survive a tail current 3x below the 1.5 mA design point (mirror
error, corner, a weaker tank). A design whose margin never reaches 1 inside the sweep gets a
"does not start" failure; one whose margin stays above 1 down to 20 uA is asked to extend the sweep.

## Reference figures (schematic, measured with the runner)

| figure                     | typ       | ff        | ss        |
|----------------------------|-----------|-----------|-----------|
| Re{Zin}(5 GHz), 1.5 mA     | −36.8 ohm | −46.9 ohm | −28.9 ohm |
| gm (tail step)             | 12.8 mS   | 13.7 mS   | 11.8 mS   |
| C1eff / C2eff              | 451 / 494 fF | 423 / 447 fF | 480 / 540 fF |
| −gm/(ω²C1effC2eff)         | −58.2 ohm | −73.4 ohm | −46.1 ohm |
| ratio                      | 0.632     | 0.639     | 0.627     |

Margin and start-up current depend on R_tank from `models/ubrio_inductor.lib`; they are filled in
from `ubrio ref lab2` once that model is in the repo (`build/reports/lab2_negres.txt`).

## Files

- `xschem/negres.sch/.sym` reference block; `cace/negres.yaml` datasheet; `cace/templates/` benches;
  `cace/scripts/negres_post.py` (theory, ratio, margin), `negres_startup.py` (crossing current),
  `plots.py` (`make_plots(run_dir, out_dir)`: Re{Zin}(f) with the formula; margin vs tail current).
- Pure functions: `src/ubrio/measure_negres.py`, tests `tests/test_measure_negres.py`;
  team cases `tests/cases/lab2_good/` (passes) and `tests/cases/lab2_bad/` (C2 left out: Re{Zin}
  ≈ +200 ohm, never starts).

Reproduce: `export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; ubrio ref lab2; ubrio check lab2 tests/cases/lab2_bad`.
