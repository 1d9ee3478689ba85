# Lab 3 — a 5 GHz LC VCO (IHP SG13G2, 1.2 V)

Build a differential LC voltage-controlled oscillator from kit devices only and hand in its schematic and
symbol. Your block is run through the same datasheet as the reference (`cace/vco.yaml`, benches in
`cace/templates/`) at the corners typ / ff / ss of `spec/corners.yaml` and a Monte Carlo of mismatch.
The reference design and its hand analysis: `docs/design_vco.md`.

## What to build
- Cell `vco`, schematic `vco.sch` and symbol `vco.sym` (xschem), kit devices only: `sg13_lv_nmos`/`sg13_lv_pmos`
  (use `sg13_lv_rf_nmos.sym` with `rfmode=1` where gate resistance/Q matters), `cap_cmim`, `rppd`, and the
  kit's `inductor`/`inductor3` (simulated with our pi model `models/ubrio_inductor.lib`). No ideal sources,
  resistors, capacitors or probes inside the block; any internal bias (dividers, diodes) is drawn from kit
  devices and its current counts in the core current.
- Pins (symbol order as in the reference `xschem/vco.sym`):

| pin | role |
| --- | --- |
| VDD | 1.2 V supply (1.14 at ss, 1.26 at ff) |
| VSS | ground |
| VTUNE | tuning voltage 0 .. 1.2 V |
| IREF | bias current input: the bench sinks 200 uA into the block (a diode-connected NMOS reference inside) |
| OUTP, OUTN | differential outputs (the benches read OUTP - OUTN, no load) |

## Naming contract (internal nets the benches probe by name)
| net | meaning | used by |
| --- | --- | --- |
| `gp`, `gn` | the tank nodes (in the reference: the core gates) | start-up kick into `x1.gp`; oxide row |
| `sp`, `sn` | core device sources | oxide row (core Vgs) |
| `tp`, `tn` | tail device drains (tail gates on IREF) | oxide row (tail Vgd) |
| `vgp`, `vgn` | varactor gates (their source/drain on VTUNE) | oxide row (varactor) |

A missing net makes the bench fail (no figure is a failure, never a pass). Core device drains are OUTP/OUTN.
An xschem net carries one name: if your varactor gate sits directly on the tank, the oxide row needs it
under `vgp`/`vgn`, so keep the varactor gate on its own (AC-coupled) net as the reference does, or say in your
notes how your topology maps onto these names before hand-in.

## What is measured (rows with a spec limit score one point each; limits from `spec/specification.yaml`)
| row | limit | bench |
| --- | --- | --- |
| core current (VDD current, IREF not counted), DC op, IREF 200 uA | <= 4 mA | current |
| lowest f (Vtune 0) / highest f (Vtune 1.2): 5.0 GHz inside the band at every corner | <= 5.0 / >= 5.0 GHz | tuning (13 points) |
| tuning range (fmax-fmin)/centre | >= 10 % | tuning |
| peak Kvco over 0.1 V steps | <= 3 GHz/V | tuning |
| start-up: kick 10 uA x 100 ps into x1.gp at 1 ns to 90 % of the settled amplitude | <= 20 ns | startup (Vtune 0/0.6/1.2) |
| differential swing OUTP-OUTN | >= 0.4 Vpp | swing (Vtune 0/0.6/1.2) |
| peak voltage across any thin gate oxide while oscillating (varactor G to S/D, core Vgs/Vgd, tails) | <= 1.65 V | swing (Vtune 0/0.6/1.2) |
| H2 of OUTP-OUTN, coherent FFT, every Monte Carlo seed (40, Vtune 0.6) | <= -30 dBc | mc |

Reported (no points): oscillating current, single-ended swing and H2, H3, swing vs IREF, frequency per seed.
Phase noise is lab 4, layout and area lab 5.
The 1.65 V oxide limit is the kit process specification for the 1.2 V NMOS (VGS <= 1.65 V,
`$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf` section 2.1): with the varactor gate at VDD and a
~0.65 V tank amplitude per side, the varactor sees ~1.9 V at Vtune 0 — the reference biases the varactor gates at
2/3 VDD through AC coupling (see `docs/design_vco.md`).

Scoring: one point per spec row met at every condition (all corners, all Vtune, all seeds); a figure that
cannot be measured (no oscillation, a missing net) scores zero.

## Hand-in folder
```
work/teamN/lab3/vco.sch
work/teamN/lab3/vco.sym
```
(plus your design notes if you like). Check it yourself with `.venv/bin/ubrio check lab3 work/teamN/lab3`.

## Reproduce the reference
```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
.venv/bin/ubrio ref lab3 --jobs 4 --timeout 900     # table + plots in labs/lab3_vco/plots/
```
Plots: tuning curves and Kvco per corner, start-up envelopes, single-ended vs differential harmonics,
Monte Carlo histograms (H2 diff, f, swing), peak oxide voltage per corner/Vtune — each with its limit drawn.
