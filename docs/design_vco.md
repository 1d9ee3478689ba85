# Lab 3 reference VCO: differential common-gate Colpitts (design notes)

Block: `labs/lab3_vco/xschem/vco.sch` / `vco.sym` (cell `vco`, pins VDD VSS VTUNE IREF OUTP OUTN).
Datasheet: `labs/lab3_vco/cace/vco.yaml`; benches `labs/lab3_vco/cace/templates/vco_tb-*.sch`;
hand-analysis deck `labs/lab3_vco/spice/vco_loopgain.spice`. Inductor model: `models/ubrio_inductor.lib`.
Every number below is a simulation result on kit devices and our inductor model unless marked "hand".

## Topology
CMOS form of the common-base differential Colpitts of
`/work/shared/references/voinigescu2000_sige_hbt_vco_20_30ghz.txt` lines 19-33 (tank at the control
electrode, isolated from the output load; emitter/source degeneration for harmonics and up-converted noise).
Per side: sg13_lv_nmos in common gate, gate on the tank; tank = kit `inductor3` (centre tap to VDD, so the
gates sit at VDD) + inversion-mode MOS varactor, AC-coupled to the tank (cap_cmim CCp/CCn; varactor gate node
vgp/vgn biased at vb = 2/3 VDD through rppd RGp/RGn; S=D on VTUNE, bulk VSS) + the C1/C2 divider;
C1 gate-source and C2 source-ground (cap_cmim; Cgs, Csb and the tail drain add to them); rppd degeneration
from each source to its own tail NMOS (mirror from IREF, diode-connected reference inside the block);
rppd drain loads to VDD, OUTP/OUTN at the drains: the device buffers the tank from the output load, as in the
reference, so a load on OUTP/OUTN does not lower the tank Q.
One tail per side (not a shared tail): in the differential mode each source then sees C2 and a
high-impedance current source, not a virtual ground through the degeneration resistor, which would load the
divider.

## Final sizes
| element | instance(s) | size |
| --- | --- | --- |
| inductor | L1 | inductor3 w=10u s=2.1u (kit PCell minimum; was 2u, which fails DRC TM2.b) d=180u nr_r=4 (6.5 nH differential, model) |
| common-gate NMOS | Mp, Mn | sg13_lv_nmos w=2u l=0.13u ng=1 m=30 (60 um), rfmode=1 |
| varactor | MVp, MVn | sg13_lv_nmos w=2u l=0.3u ng=1 m=17, rfmode=1, S=D=VTUNE, gate on vgp/vgn |
| varactor coupling | CCp, CCn | cap_cmim 30 x 30 um (1.36 pF), tank gp/gn to vgp/vgn |
| varactor gate feed | RGp, RGn | rppd w=1u l=60u (15.5 kohm, simulated), vbf to vgp/vgn |
| bias low-pass (against the divider's thermal noise) | RF, MCB | RF rppd w=1u l=60u (15.5 kohm) vb to vbf; MCB sg13_lv_nmos w=10u l=10u m=30 as a MOS capacitor (gate vbf, d/s/b VSS; ~30 pF, 12 fF/um2): corner 0.34 MHz |
| varactor bias divider | RB1 (VDD-vb), RB2 (vb-VSS) | rppd w=1u l=30u (7.78 kohm) / w=1u l=60u (15.5 kohm): vb = 0.666 VDD, 51 uA at typ (counted in the core current) |
| vb decoupling | CB | cap_cmim 20 x 20 um |
| C1 (gate-source) | C1p, C1n | cap_cmim 10 x 10 um (11 x 11 until 2026-12-16: no room for layout C, below) |
| C2 (source-ground) | C2p, C2n | cap_cmim 17 x 17 um |
| degeneration | RDp, RDn | rppd w=4u l=0.6u (56.5 ohm, kit formula) |
| drain load | RLp, RLn | rppd w=4u l=1.5u (115 ohm) |
| mirror reference | MR | sg13_lv_nmos w=4u l=0.3u m=2 (diode, IREF) |
| tails | MTp, MTn | sg13_lv_nmos w=4u l=0.3u m=18 each (ratio 9: IREF 200 uA -> 1.8 mA per side) |

rfmode devices use the kit symbol `sg13_lv_rf_nmos.sym` with `model=sg13_lv_nmos lvs_model=sg13_lv_nmos`,
because the plain `sg13_lv_nmos.sym` cannot pass `rfmode`; the LVS netlist reads `sg13_lv_nmos ... ng=1 m=N`.
Fingers are modelled ng=1 m=N (the fixed rfmode gate resistance per instance otherwise ruins the varactor Q).

## Hand analysis and small-signal checks
- Inductor3 geometry scan (model, differential Z at 5 GHz): 4 turns d=150..180u w=6..12u give 5.1-6.5 nH,
  Q 15-21; w=10u d=180u nr_r=4: 6.48 nH, Q 19.7 (2 turns d=250u: 2.4 nH, Q 18).
- Tank C per side at 5 GHz with Lhalf = 3.24 nH: 1/(w^2 Lhalf) = 313 fF (hand).
- Varactor branch (CC 30x30 um in series with w=2u l=0.3u x17, gate fed from vb through RG; .ac at f0, small signal,
  `spice/vco_loopgain.spice`): 145-158 fF at Vtune 0, 50-52 fF at Vtune 1.2; branch Q 24-28 (Vtune 0), 18-20
  (Vtune 0.6 and 1.2: at low C the 15.5 kohm gate feed dominates, wRC ~ 26 at 50 fF). The previous direct
  connection read Q 36-56; the feed costs ~15 % of the tank conductance at Vtune 1.2 (0.63 vs 0.55 mS) and
  nothing that matters at Vtune 0, where the inductor dominates.
  Per finger (l=0.13/0.2/0.3/0.5u, direct connection): C ratio 2.0/2.7/3.5/4.8, worst Q 52/26/11/4: l=0.3u is the compromise.
- Active half-circuit (divider + device, Y at the gate, `spice/vco_loopgain.spice`): C 176-217 fF,
  G = -1.79 (ss) .. -2.14 (ff) mS. Device at bias: gm 13.7/15.2/16.6 mS, Id 1.62/1.71/1.79 mA (ss/typ/ff).
- Q budget at f0 (half circuit): inductor Q 15.8-16.5, varactor branch Q 18-28 weighted by its share of C
  (~0.2-0.45): **the inductor limits the tank Q** everywhere.
- Colpitts requirement: -Re(Y_act) = w^2 C1 C2 gm / (gm^2 + w^2 (C1+C2)^2) (hand) must exceed the tank loss
  G_tank (0.63-0.81 mS). Loop gain -G_act/G_tank at the small-signal resonance (new sizes):

| corner | Vtune 0 | Vtune 0.6 | Vtune 1.2 |
| --- | --- | --- | --- |
| typ | 2.40 | 3.12 | 3.15 |
| ff  | 2.52 | 3.35 | 3.40 |
| ss  | 2.21 | 2.84 | 2.86 |

  (Small signal the varactor gate at vb ~0.8 V is already depleted at Vtune 0.6, so the 0.6 and 1.2 columns
  nearly coincide; in oscillation the C-V is averaged over the swing and the tuning curve is smooth, see the plot.)
  For this topology the loop gain is bounded near Q/4 (at w*Ctank = gm/2, hand): with ~4 mA the margin is set
  by the inductor Q. A first sizing with a Q=12 placeholder inductor gave only 1.65-3.2; the model's Q~16 at f0
  is what gives >2 at every corner.

## Oxide stress (reliability row `peak_oxide_v`, limit 1.65 V)
Limit: the kit's process specification, 1.2 V NMOS VGS <= 1.65 V (`$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf`,
section 2.1). Measured by the swing bench over the settled 5-8 ns window, max over: varactor |V(vgp/vgn) - V(VTUNE)|,
core |Vgs| and |Vgd|, tail |Vgd| and |Vgs| (the mirror diode sees Vgs only).

Before (centre tap = varactor gate DC = VDD, direct varactor; same bench, previous schematic):

| corner | Vtune 0 | Vtune 0.6 | Vtune 1.2 | core Vgs / Vgd (worst) |
| --- | --- | --- | --- | --- |
| typ | **1.88 V** | 1.20 V | 0.70 V | 1.09 / 1.04 V |
| ff  | **1.96 V** | 1.30 V | 0.74 V | 1.06 / 1.01 V |
| ss  | **1.78 V** | 1.08 V | 0.66 V | 1.11 / 1.05 V |

Varactor stress = tank DC (VDD) + tank amplitude per side (0.6-0.7 V). Only the varactor exceeds the limit.

Why not a lower centre tap (the first lever tried): with the centre tap from an rppd divider at 0.90/0.94/0.85 V
(typ/ff/ss) the varactor still reads 1.62/1.75/1.45 V at Vtune 0, while the core sources drop to 0.21-0.32 V and
the tails (Vds 0.07-0.12 V at the trough) fall into triode (core current 2.8 mA at ss): reaching 1.5 V would need
the gates near 0.8 V, leaving no tail headroom at ss. The stress is only in the varactor, so the varactor's DC level
is moved on its own: CC couples it to the tank, RG feeds its gate from vb. The core keeps its VDD gate bias, so
current, start-up and H2 are unchanged.

After (AC-coupled varactor, vb = 0.799/0.838/0.759 V at typ/ff/ss), measured by the datasheet bench:

| corner | varactor Vtune 0 / 0.6 / 1.2 | core Vgs / Vgd (worst) | tail Vgd / Vgs | peak_oxide_v | margin |
| --- | --- | --- | --- | --- | --- |
| typ | 1.378 / 0.739 / 1.044 V | 1.124 / 1.078 V | 0.33 / 0.54 V | 1.378 V | 0.27 V |
| ff  | 1.430 / 0.757 / 1.045 V | 1.115 / 1.072 V | 0.30 / 0.51 V | 1.430 V | 0.22 V |
| ss  | 1.306 / 0.701 / 1.024 V | 1.120 / 1.064 V | 0.41 / 0.58 V | 1.306 V | 0.34 V |

vb = 2/3 VDD balances the two ends: at Vtune 0 the stress is vb + A (gate above S/D), at Vtune 1.2 it is
1.2 - vb + A (S/D above gate), ~1.43 V and ~1.05 V. The coupling caps are MIM (not thin gate oxide; kit cap_cmim).

## DC levels (operating point, IREF 200 uA)
| node | typ | ff | ss |
| --- | --- | --- | --- |
| VDD = centre tap = core gates gp/gn | 1.20 | 1.26 | 1.14 V |
| vb = varactor gates vgp/vgn | 0.799 | 0.838 | 0.759 V |
| core sources sp/sn | 0.507 | 0.581 | 0.431 V |
| tail drains tp/tn (tail Vds) | 0.411 | 0.485 | 0.334 V |
| outputs OUTP/OUTN | 1.004 | 1.072 | 0.938 V |
| IREF (mirror Vgs) | 0.535 | 0.500 | 0.577 V |
| core current (DC op, incl. 51 uA divider) | 3.465 | 3.638 | 3.278 mA |

- Expected swing (hand): fundamental drain current ~ 1.5-2 mA x 115 ohm -> ~0.2 V per output, ~0.8 Vpp
  differential: measured 0.70-0.87 Vpp.
- Leeson estimate (hand, with the measured figures, new sizes): worst case Vtune 0 at typ: tank Rp,diff =
  2/G_tank = 2/0.795 mS = 2.52 kohm; differential tank amplitude 1.26 V (gate p-p per side in transient) ->
  Ps = A^2/(2 Rp,diff) = 0.315 mW; loaded Q = w C Rp = 13.0 (C = 348 fF per side at 4.74 GHz, Rp = 1.26 kohm);
  L(1 MHz) = 10 log(2 k T / Ps (f0/(2 Q df))^2) with f0 = 5 GHz = -120.1 dBc/Hz + F.
  At Vtune 0.6 (Ps 0.22 mW, Q 14.2, f0 5.14 GHz): -119.1 dBc/Hz + F. With F = 10 dB (guess) -> -109 dBc/Hz
  vs -102 (7 dB margin; F is the unknown, measured in lab 4). The AC coupling lowered Ps by ~1 dB (smaller
  swing at Vtune 0.6) against the previous design (-119.5 + F).
- Area (hand): inductor outer d + 2(nr w + (nr-1) s) = 272 um, with leads (31 um + turns, PCell) and ~15 um keep-out
  ~300 x 330 um = 0.10 mm2; MIMs 2x(121+289+900) + 400 um2 = 0.003 mm2; bias rppd 3 x 60 + 30 um x 1 um
  ~ 0.0005 mm2 with heads and spacing; devices, resistors, wiring ~0.01 mm2 -> ~0.115 mm2 vs 0.25 mm2 (layout: lab 5).

## Measured (datasheet `vco.yaml`, `ubrio ref lab3 --jobs 3`, C1 10 x 10 um, 2026-12-16, corners of spec/corners.yaml; 13/13, 2.7 min on an idle machine)
The oxide / DC / loop-gain tables above were taken with s=2u and C1 11 x 11 um; the C1 change moves the oxide figure by < 15 mV (below).
| figure | limit | typ | ff | ss | worst margin |
| --- | --- | --- | --- | --- | --- |
| core current, DC op (incl. 51 uA varactor-bias divider) | <= 4 mA | 3.465 mA | 3.638 mA | 3.278 mA | 0.36 mA (ff) |
| core current, oscillating (mean) | <= 4 mA | 3.435 | 3.670 | 3.315 mA | 0.33 mA (ff) |
| f(Vtune=0) = lowest f | <= 5.0 GHz | 4.745 | 4.767 | 4.717 GHz | 233 MHz (ff) |
| f(Vtune=1.2) = highest f | >= 5.0 GHz | 5.474 | 5.551 | 5.389 GHz | 389 MHz (ss) |
| centre (fmax+fmin)/2 | report | 5.109 | 5.159 | 5.053 GHz | |
| tuning range | >= 10 % | 14.26 | 15.21 | 13.31 % | 3.3 points (ss) |
| peak Kvco (0.1 V steps) | <= 3 GHz/V | 1.205 | 1.353 | 1.239 GHz/V | 1.6 GHz/V |
| start-up (Vtune 0/0.6/1.2, worst) | <= 20 ns | 4.73 | 4.27 | 5.43 ns | 14.6 ns (ss) |
| diff swing at OUTP-OUTN (worst over Vtune) | >= 0.4 Vpp | 0.777 | 0.734 | 0.823 Vpp | 0.334 V (ff) |
| peak thin-oxide voltage (worst over Vtune) | <= 1.65 V | 1.362 | 1.417 | 1.287 V | 0.23 V (ff, varactor at Vtune 0) |
| H2 differential, corners | <= -30 dBc | -83.7 | -79.1 | -87.8 dBc | |
| H2 differential, 40-seed MC (worst) | <= -30 dBc | -38.9 dBc (range -79.1..-38.9) | | | 8.9 dB |
| MC swing / f0 | >= 0.4 Vpp | 0.807-0.833 Vpp, 5.237-5.254 GHz | | | |
| H2 single-ended (OUTP) | report | -29.1 | -22.2 | -37.6 dBc | |
| H3 differential | report | -18.2 | -19.2 | -18.1 dBc | |
| swing vs IREF 100/150/200/250 uA (typ) | report | 0.63 .. 0.87 Vpp, Idd 1.98 .. 4.20 mA | | | |
| phase noise at 1 MHz | <= -102 dBc/Hz | Leeson estimate only (above); measured in lab 4 | | | |
| area | <= 0.25 mm2 | hand estimate 0.115 mm2; lab 5 layout 0.161 mm2 | | | |

The old upper swing row (`swing_diff_max_vpp`, 2.4 Vpp at the outputs) is gone from the specification: it read
0.87 Vpp while the varactor oxide saw 1.9 V; `peak_oxide_v` bounds the stress where it is.

IREF 250 uA takes the core above 4 mA (4.20 mA): the block is specified at IREF = 200 uA.

## Centre-frequency tolerance (our choice, = spec rows f_low_hz / f_high_hz)
"Centre 5.0 GHz" is read as: 5.0 GHz lies inside [f(Vtune=0), f(Vtune=1.2)] at every corner (typ, ff, ss).
Reason: a VCO in a PLL must reach the channel at every corner, which is what the tuning range is for (the
reference's argument, line 17 and line 45); the mid-point itself carries no meaning once the target is covered.
The schematic band sits high on purpose: the layout (lab 5) adds ~21 fF per tank net and lowers the band by
5.6-6.1 % (measured on the extraction). With C1 11 x 11 um the schematic had 5 % of f_high margin at ss and the
laid-out VCO missed 5 GHz at ss (4.958 GHz); C1 10 x 10 um (smaller C1 raises f and, since gm < w(C1+C2), also
the negative conductance) gives 7.8 % at ss before layout and leaves the extracted VCO at 4.506-5.075 GHz (ss,
lumped) with every row passing (docs/lab5_postlayout.md). Pre-layout margins: f_low 4.7 % (ff), f_high 7.8 % (ss).
A 9 x 9 um C1 was measured too and centres the laid-out band better (ss 4.588-5.197 GHz) but fails lab 2's
start-up current row (524 uA > 500 uA at ss: a smaller C1 raises |Zin| and with it the tank's series loss) and
raises Kvco, hence the varactor-bias FM of lab 4 section 4.4, by another 0.6 dB.
C1 11 x 11 / C2 16 x 16 um (the same C1eff C2eff/(C1eff + C2eff) at the gate in lab 2, 192 fF, and a better
lab-2 start-up current, 481 vs 529 uA with 7.78 kohm feeds) was measured too: the VCO's band came out 55 MHz
lower at ss (f_high 5.334 GHz), too little for the layout's ~6 %; not kept.

## Benches (all in `cace/templates`, one `.data` line per run, no line when there is no oscillation)
| bench | analysis | kick | step / stop |
| --- | --- | --- | --- |
| current | .op + tran mean 5-8 ns | 1 mA x 100 ps at 0.2 ns | 2 ps / 8 ns |
| startup | tran; A = half Vpp over 20-25 ns; t(0.9 A) - 1 ns | 10 uA x 100 ps at 1 ns into x1.gp (~3 mV) | 2 ps / 25 ns |
| tuning | 13 x tran at Vtune 0..1.2 step 0.1; f from 10 periods after 2.5 ns | 1 mA x 100 ps | 2 ps / 6 ns each |
| swing (+ oxide) | tran; pp over 5-8 ns; max |V| across each thin oxide over 5-8 ns | 1 mA x 100 ps | 2 ps / 8 ns |
| h2 / mc | run 1 finds T; run 2 saves exactly 20 periods from 6 ns, linearize to 4096 points, rectangular FFT, bins 20/40; spectrum written to *_spec.txt for the plots | 1 mA x 100 ps | 1 ps / 6 ns, then 20T/4096 |

Naming contract: the start-up bench kicks the tank node by its hierarchical name `x1.gp`; the oxide row reads
`x1.gp/gn` (core gates), `x1.sp/sn`, `x1.tp/tn`, `x1.vgp/vgn` (varactor gates) and the pins.
Plots (`cace/scripts/plots.py`, after `ubrio ref lab3`): `labs/lab3_vco/plots/lab3_{tuning,startup,spectra,mc,peak_oxide}.png`.
Run time: whole datasheet (71 runs) 21.7 min wall with 4 jobs on a machine at load ~25 (other work);
single runs at that load: tuning 55 s/corner, start-up ~22 s/run, h2 ~12 s/run. Unloaded, a 10 ns transient
takes ~1.8 s, so each bench is well under 30 s per corner on an idle 2-core runner except tuning (~15-25 s).

## Known concerns
- Oxide stress (fixed): the previous direct varactor (gate at VDD) saw 1.78-1.96 V at Vtune 0; the AC-coupled
  varactor at vb = 2/3 VDD sees at most 1.43 V (ff). vb tracks VDD (ratio of two rppd), so at VDD + 5 % the
  stress rises by ~0.04 V only. The remaining oxide stress near 1.1 V is the core Vgs/Vgd.
- The varactor gate feed (15.5 kohm) is the varactor branch's main loss at high Vtune (branch Q ~19); a longer
  rppd would raise it at the cost of area and a slower vb settling (tau = RG x (CC + Cvar) ~ 25 ns, start-up
  unaffected since the bias is DC).
- Varactor-bias FM (lab 4 README section 4.4): the feeds' and the divider's thermal noise on the varactor
  gates, times K_VTUNE, is the largest phase-noise term at 1 MHz. With C1 10 x 10 um it read -101.8/-101.7/
  -102.1 dBc/Hz (typ/ff/ss), over the -102 limit on its own. The RF/MCB low-pass (0.34 MHz) takes the divider's
  share (5.2 kohm Thevenin, ~40 % of S(vgp+vgn) at 1 MHz) out: -104.0/-103.9/-104.4 dBc/Hz, 1.9 dB inside.
  What is left is the two feeds (2 x 4kT x 15.5 kohm): halving them (7.78 kohm, measured: -106.3 dBc/Hz at
  typ) costs 6 % of the tank's Rp (lab 1: lowest Rp 2170 -> 2035 ohm), and lab 2's start-up current row then
  fails at ss (529 uA > 500 uA); moving the feeds above 1/(w C) ~ 100 kohm (the other side of the noise
  peak) needs ~1 Mohm, not a straight rppd. A lower K_VTUNE at the operating point or a clean low-impedance
  common-mode gate bias (buffer) is the next step if the margin must grow.
- Loop gain depends on the inductor model's Q (see above).
- Single-ended H2 is -18..-24 dBc: take the output differentially (as the brief's H2 row does).
