# Lab 5: pre- vs post-layout figures of the lab-3 VCO

Measured 16 Dec 2026 on `labs/lab3_vco/xschem/vco.sch` sha1 `72dfef34` (working tree, 03:52) and its
layout by `src/ubrio/layout/` (build/lab5/vco.gds, 0.180 mm²). Limits are lab 3's own
(`labs/lab3_vco/cace/vco.yaml`, rows with spec_row come from spec/specification.yaml); the same
bench decks ran on both netlists (`.include CACE{DUT_path}`). Worst value over the Vtune points of
each corner; margin = distance of the post-layout worst value to the limit (negative = fails).

Post-layout netlist: `build/lab5/vco_pex_c.spice` = Magic extraction of the layout **without the
spiral** (Magic sees the kit inductor as one net), our inductor3 pi model (models/ubrio_inductor.lib)
re-attached at the port nets gp/VDD/gn; **lumped** (all extracted C, no wire R; parallel fingers
folded into m=). The full RC netlist (`vco_pex.spice`) was run for start-up only (below).

Commands: `python -m ubrio.layout.post --pre` (pre), `ubrio ref lab5` (post, same rows),
`python -m ubrio.layout.compare build/lab5/post/pre2 build/lab5/post/post_lumped_current_startup_tuning_swing_h2`.
Run times on the shared, loaded machine (load average 15-30): pre 1724 s, post 1958 s, 2 jobs each.

| figure | limit | corner | pre-layout | post-layout | post margin |
| --- | --- | --- | --- | --- | --- |
| current.idd_op_a | <= 4 mA | typ | 3.465 mA | 3.465 mA | 534.9 uA |
| current.idd_op_a | <= 4 mA | ff | 3.638 mA | 3.638 mA | 361.6 uA |
| current.idd_op_a | <= 4 mA | ss | 3.278 mA | 3.278 mA | 721.8 uA |
| current.idd_osc_a | <= 4 mA | typ | 3.459 mA | 3.453 mA | 546.6 uA |
| current.idd_osc_a | <= 4 mA | ff | 3.666 mA | 3.711 mA | 289 uA |
| current.idd_osc_a | <= 4 mA | ss | 3.324 mA | 3.296 mA | 703.6 uA |
| startup.startup_s | <= 20 ns | typ | 4.603 ns | 8.649 ns | 11.35 ns |
| startup.startup_s | <= 20 ns | ff | 4.328 ns | 7.541 ns | 12.46 ns |
| startup.startup_s | <= 20 ns | ss | 5.308 ns | 10.31 ns | 9.693 ns |
| tuning.f_low_hz | <= 5 GHz | typ | 4.667 GHz | 3.853 GHz | 1.147 GHz |
| tuning.f_low_hz | <= 5 GHz | ff | 4.698 GHz | 3.878 GHz | 1.122 GHz |
| tuning.f_low_hz | <= 5 GHz | ss | 4.629 GHz | 3.827 GHz | 1.173 GHz |
| tuning.f_high_hz | >= 5 GHz | typ | 5.347 GHz | 4.174 GHz | -825.6 MHz |
| tuning.f_high_hz | >= 5 GHz | ff | 5.436 GHz | 4.22 GHz | -779.6 MHz |
| tuning.f_high_hz | >= 5 GHz | ss | 5.252 GHz | 4.125 GHz | -875.1 MHz |
| tuning.tuning_pct | >= 10 % | typ | 13.58 % | 7.996 % | -2.004 % |
| tuning.tuning_pct | >= 10 % | ff | 14.58 % | 8.457 % | -1.543 % |
| tuning.tuning_pct | >= 10 % | ss | 12.61 % | 7.505 % | -2.495 % |
| tuning.kvco_hz_per_v | <= 3 GHz/V | typ | 1.114 GHz/V | 580.9 MHz/V | 2.419 GHz/V |
| tuning.kvco_hz_per_v | <= 3 GHz/V | ff | 1.275 GHz/V | 579.5 MHz/V | 2.421 GHz/V |
| tuning.kvco_hz_per_v | <= 3 GHz/V | ss | 1.12 GHz/V | 600.9 MHz/V | 2.399 GHz/V |
| swing.swing_diff_vpp | >= 400 mV | typ | 758.4 mV | 756 mV | 356 mV |
| swing.swing_diff_vpp | >= 400 mV | ff | 724.2 mV | 715.7 mV | 315.7 mV |
| swing.swing_diff_vpp | >= 400 mV | ss | 793.9 mV | 788.7 mV | 388.7 mV |
| swing.peak_oxide_v | <= 1.65 V | typ | 1.378 V | 1.269 V | 381 mV |
| swing.peak_oxide_v | <= 1.65 V | ff | 1.43 V | 1.322 V | 327.9 mV |
| swing.peak_oxide_v | <= 1.65 V | ss | 1.306 V | 1.202 V | 448 mV |
| h2.h2_diff_dbc | <= -30 dBc | typ | -82.72 dBc | - (1 of 1 gave no figure) | - |
| h2.h2_diff_dbc | <= -30 dBc | ff | -78.9 dBc | - (1 of 1 gave no figure) | - |
| h2.h2_diff_dbc | <= -30 dBc | ss | -88.47 dBc | - (1 of 1 gave no figure) | - |

h2 (post): the coherent-FFT bench counts 10 rising zero crossings after 3.5 ns inside a 6 ns
transient (sized for ~5 GHz); at 3.85-4.2 GHz it does not find them, writes no figure and the row
fails. It is a consequence of the frequency failure, not a separate measurement of H2.
The H2 Monte Carlo short form (`mc`, seeds 1-5, `--only mc --set seed=1,2,3,4,5`): pre-layout H2 diff
-73.5 to -45.2 dBc (limit <= -30 dBc, margin >= 15.2 dB), f 5.135-5.141 GHz, swing 787-796 mV, 458 s;
post-layout no figure in any seed, for the same reason (row fails).

## Reading

- **Fails post-layout: `f_high >= 5 GHz` (-0.78 to -0.88 GHz) and `tuning range >= 10 %` (-1.5 to
  -2.5 %) at typ, ff and ss.** The whole band moves down ~18-22 %: routing capacitance on the tank
  side. Extracted (lumped) C per net: gp 110 fF, gn 120 fF (61 fF of gp's to substrate: the 2 um M2
  track ~500 um², M3 verticals ~930 um², MIM top-plate stacks ~1000 um² of TM1), vgp/vgn ~90 fF
  (varactor node, in series with the 30x30 um coupling cap), sp/sn 115-140 fF (through C1).
  The varactor swing is a smaller share of a larger tank, so the tuning range shrinks too.
- Passes post-layout: core current (margin >= 0.29 mA), start-up (<= 10.3 ns, margin >= 9.7 ns; about
  twice the schematic's), swing (>= 716 mV, margin >= 316 mV), peak oxide voltage, Kvco.
- Layout changes tried and measured (typ, lumped): keeping the two half-circuits' tracks apart
  (gp-gn coupling 33 fF -> 2.4 fF) and moving the port nets to the top of the channel helped little;
  1 um wires instead of 2 um: f 4.02-4.40 GHz instead of 3.85-4.17 GHz, still far from 5 GHz, and
  more R. Recovering ~20 % needs a compact floor plan (devices and capacitors around the spiral's
  ports, tank nets a few tens of um instead of ~300 um) and, in lab 3, a tank sized with room for
  layout C: the schematic's f_high margin is 0.25-0.44 GHz (5-8 %).
- **Full RC netlist (wire R kept), typ, Vtune 0.6 V: does not start** (differential amplitude 0 at
  25 ns; lumped: starts in 8.6 ns). Operating point, RC vs lumped: core current 3.06 vs 3.47 mA,
  IREF 550 vs 535 mV, tail node tp 369 vs 411 mV: the tails' source current (1.7 mA each) flows
  through thin M2 strap bars, a via row, the M3 vertical and the VSS track, which the mirror diode
  MR's does not, so the mirror ratio drops. Not fixed: the tails and MR need a shared wide source
  strap (Kelvin) and wider straps. The lumped rows above do not see this effect.
- DRC is 18 (TM2.b inside the kit inductor3 PCell: the schematic's s=2u is below the PCell's
  Smin=2.1u); LVS match, guard ring pass, area 0.180 mm² <= 0.25 mm². See labs/lab5_layout/README.md.
