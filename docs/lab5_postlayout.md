# Lab 5: pre- vs post-layout figures of the lab-3 VCO

**After the varactor-bias low-pass (16 Dec 2026).** vco.sch now feeds the varactor gates
through RGp/RGn (rppd 1u x 60u, 15.5k) from vbf, with RF (1u x 60u, 15.5k) from vb to vbf and the MOS
capacitor MCB (sg13_lv_nmos 10u x 10u, m=30, ~30 pF) on vbf. The layout places MCB inside the ring at the
two ends of the MOS row (labs/lab5_layout/README.md, choice 10). Figures marked **(after)** in this file
are from that layout (332.7 x 503.7 um = 0.168 mm²); the rest are from the session-3 layout before it
(0.161 mm², RG from vb) and say so. The low-pass carries no RF: pre-layout figures are those before it.

Measured 16 Dec 2026 (session 3) on `labs/lab3_vco/xschem/vco.sch` with C1p/C1n 10 x 10 um (inductor3
w=10u s=2.1u d=180u nr_r=4; the first measurement, with C1 11 x 11 um, is kept where marked) and its layout by `src/ubrio/layout/` (compact floor plan,
`vco_plan.py`; build/lab5/vco.gds, 332.7 x 483.0 um = 0.161 mm² with the spiral; **(after)** 332.7 x 503.7 um
= 0.168 mm²). Limits are lab 3's
own (`labs/lab3_vco/cace/vco.yaml`; rows with spec_row come from spec/specification.yaml); the same
bench decks ran on both netlists (`.include CACE{DUT_path}`). Worst value over the Vtune points of
each corner; margin = distance of the post-layout worst value to the limit (negative = fails).

Post-layout netlists (`make lab5-checks`): Magic extraction of the layout **without the spiral**
(Magic sees the kit inductor as one net), our inductor3 pi model (models/ubrio_inductor.lib)
re-attached at gp/VDD/gn. `vco_pex_c.spice` = **lumped** (all extracted C, no wire R, parallel
fingers folded into m=): the lab-3 rows below. `vco_pex.spice` = **full RC** (1808 R; C per net
equal to the lumped one after `pex.undo_extresist_coupling`, see labs/lab5_layout/README.md): the
RC section below.

Commands, **(after)**: 3 cores (`taskset -c 2,3,4`), load average 4-6 (before: idle machine):

    make gds && make lab5-checks                      # DRC 0, LVS match, ring pass, 0.1676 mm2 (DRC 38 s, LVS 10 s; 59 s in all)
    make lab5-post                                    # 109 s (post-layout lumped, typ/ff/ss)
    python -m ubrio.layout.post --pre --jobs 2 --tag pre --only current startup tuning swing h2   # 78 s
    python -m ubrio.layout.post --pre --only mc --set seed=1,2,3,4,5 --tag pre_mc  # 22 s
    ubrio ref lab5 --jobs 2                           # 14/14 points, 7 min 58 s wall
    python -m ubrio.layout.compare build/lab5/post/pre build/lab5/post/post
    python -m ubrio.layout.pex build/lab5/vco_pex_c.spice gp gn vgp vgn sp sn   # C per net
    ubrio faults lab5                                 # all 3 caught, 54 s
    python -m ubrio.layout.post --netlist build/lab5/vco_pex.spice --short --only tuning --jobs 3 --tag rc   # RC band, 210 s

## Pre- vs post-layout (lumped extraction, every lab-3 row, typ/ff/ss) (after)

| figure | limit | corner | pre-layout | post-layout | post margin |
| --- | --- | --- | --- | --- | --- |
| current.idd_op_a | <= 4 mA | typ | 3.465 mA | 3.465 mA | 534.8 uA |
| current.idd_op_a | <= 4 mA | ff | 3.639 mA | 3.639 mA | 361.3 uA |
| current.idd_op_a | <= 4 mA | ss | 3.278 mA | 3.278 mA | 721.7 uA |
| current.idd_osc_a | <= 4 mA | typ | 3.435 mA | 3.527 mA | 473.4 uA |
| current.idd_osc_a | <= 4 mA | ff | 3.69 mA | 3.717 mA | 283.1 uA |
| current.idd_osc_a | <= 4 mA | ss | 3.314 mA | 3.265 mA | 735.1 uA |
| startup.startup_s | <= 20 ns | typ | 4.731 ns | 5.622 ns | 14.38 ns |
| startup.startup_s | <= 20 ns | ff | 4.273 ns | 4.921 ns | 15.08 ns |
| startup.startup_s | <= 20 ns | ss | 5.425 ns | 6.566 ns | 13.43 ns |
| tuning.f_low_hz | <= 5 GHz | typ | 4.746 GHz | 4.526 GHz | 474.4 MHz |
| tuning.f_low_hz | <= 5 GHz | ff | 4.768 GHz | 4.546 GHz | 454.1 MHz |
| tuning.f_low_hz | <= 5 GHz | ss | 4.717 GHz | 4.5 GHz | 500.2 MHz |
| tuning.f_high_hz | >= 5 GHz | typ | 5.474 GHz | 5.138 GHz | 137.8 MHz |
| tuning.f_high_hz | >= 5 GHz | ff | 5.552 GHz | 5.2 GHz | 200.1 MHz |
| tuning.f_high_hz | >= 5 GHz | ss | 5.389 GHz | 5.068 GHz | 67.98 MHz |
| tuning.tuning_pct | >= 10 % | typ | 14.25 % | 12.67 % | 2.669 % |
| tuning.tuning_pct | >= 10 % | ff | 15.19 % | 13.42 % | 3.424 % |
| tuning.tuning_pct | >= 10 % | ss | 13.3 % | 11.88 % | 1.877 % |
| tuning.kvco_hz_per_v | <= 3 GHz/V | typ | 1.21 GHz/V | 1.031 GHz/V | 1.969 GHz/V |
| tuning.kvco_hz_per_v | <= 3 GHz/V | ff | 1.349 GHz/V | 1.117 GHz/V | 1.883 GHz/V |
| tuning.kvco_hz_per_v | <= 3 GHz/V | ss | 1.239 GHz/V | 1.078 GHz/V | 1.922 GHz/V |
| swing.swing_diff_vpp | >= 400 mV | typ | 777 mV | 780.1 mV | 380.1 mV |
| swing.swing_diff_vpp | >= 400 mV | ff | 732.6 mV | 745.4 mV | 345.4 mV |
| swing.swing_diff_vpp | >= 400 mV | ss | 822.6 mV | 815 mV | 415 mV |
| swing.peak_oxide_v | <= 1.65 V | typ | 1.359 V | 1.32 V | 330.2 mV |
| swing.peak_oxide_v | <= 1.65 V | ff | 1.411 V | 1.374 V | 276.5 mV |
| swing.peak_oxide_v | <= 1.65 V | ss | 1.286 V | 1.248 V | 402.4 mV |
| h2.h2_diff_dbc | <= -30 dBc | typ | -80.78 dBc | -59.89 dBc | 29.89 dBc |
| h2.h2_diff_dbc | <= -30 dBc | ff | -76.2 dBc | -58.01 dBc | 28.01 dBc |
| h2.h2_diff_dbc | <= -30 dBc | ss | -85.06 dBc | -61.29 dBc | 31.29 dBc |
| mc.h2_diff_dbc (5 seeds) | <= -30 dBc | mc | -79.23 .. -45.60 dBc | -62.16 .. -43.99 dBc | 13.99 dB |
| mc.swing_diff_vpp (5 seeds) | >= 400 mV | mc | 816.9 .. 825.9 mV | 791.4 .. 800.5 mV | 391.4 mV |

(`compare` prints the mc rows as "no figure": it reads the 40-seed condition list; the 5-seed short
form's figures above are from `ubrio ref lab5` and the pre_mc run.) Post-layout H2 rises from -80 to
-57..-61 dBc (the ABBA pair's two gate buses and the two source routes are not exact mirror images
of each other in C: 0.4-3 fF), 27 dB inside the limit.

**(after)** Every row passes at typ, ff and ss (`ubrio ref lab5`: 14/14 points); the tightest figure is
f_high at ss, **5.068 GHz (+68 MHz, 1.4 %)**; start-up <= 6.6 ns, swing >= 745 mV, range >= 11.88 %, oxide <=
1.37 V, H2 <= -58 dBc (5-seed MC: H2 <= -44 dBc, swing >= 791 mV) (the H2 rise from -80 dBc is the same as before, see below).

Before the bias change: **Every row passes at typ, ff and ss** (`ubrio ref lab5`: 14/14 points). The tightest figure is f_high at
ss, 5.075 GHz (+75 MHz, 1.5 %; typ +145 MHz, ff +208 MHz); start-up <= 6.3 ns, swing >= 744 mV, tuning range
>= 11.9 %, oxide <= 1.38 V, H2 <= -43 dBc. With C1 11 x 11 um (first measurement) f_high at ss was 4.958 GHz
(-42 MHz) and `ubrio ref lab5` scored 12/14; the C1 change is the one proposed in the last section.

## Extracted C per net, before and after (lumped, `python -m ubrio.layout.pex`)

| net | sensitivity of f_high (typ) | one-row plan (before) | compact plan (after) | compact, after the bias change |
| --- | --- | --- | --- | --- |
| gp / gn (tank, core gates) | -8.2 MHz/fF | 109.8 / 119.5 fF | 21.0 / 21.4 fF | 21.1 / 21.6 fF |
| vgp / vgn (varactor gates) | -7.5 MHz/fF | 87.3 / 90.2 fF | 20.1 / 20.1 fF | 20.1 / 20.1 fF |
| sp / sn (core sources) | -1.2 MHz/fF | 115.5 / 141.6 fF | 49.9 / 46.9 fF | 56.6 / 53.1 fF |
| tp / tn (tail drains) | -1.0 MHz/fF | 58.2 / 60.9 fF | 20.4 / 20.0 fF | 23.1 / 22.6 fF |
| OUTP / OUTN (drains) | +0.3 MHz/fF | 61.9 / 73.4 fF | 31.3 / 29.9 fF | 36.2 / 34.7 fF |
| gp-gn coupling (counts twice) | | 3.4 fF | 0.7 fF | not re-read |

After the bias change the tank nets are unchanged; the ring is 19 um taller (MCB's two stacked blocks at
each end), so the channel and every vertical from the MOS row to it are ~19 um longer: sp/sn +6.5 fF,
tp/tn +2.6 fF, OUTP/OUTN +4.9 fF, about -9 MHz of f_high by the sensitivities (the new schematic's
pre-layout f_high is +17 MHz, the post-layout one +6 MHz at ss). Measured alternatives (same day):
MCB in three blocks per end, 0.172 mm², sp/sn 60.8/57.0 fF, f_high at ss 5.076 GHz; MCB under the MOS
row (`mcap_place="under"`, every core vertical crossing its gate poly), 0.170 mm², sp/sn 61.5/58.1 fF,
f_high at ss 5.077 GHz.

Sensitivities: +20 fF on both halves of one net in the schematic netlist, typ, Vtune 1.2 V
(5.348 GHz): gp -165 MHz, vgp -151, sp -23, tp -20, OUTP +6; gp-sp -71, sp-OUTP -26, vgp-VTUNE -151.

**What is left on the tank nets is mostly the devices, not the wires** (Magic on each device alone,
same rules): per half, gp carries 4.2 fF from CCC's top plate (TM1 fringe past its Metal5 plate),
1.4 fF from C1's top plate and 2 x 3.5 fF from the two core blocks' gate bars and landings =
12.6 fF of 21.0; vgp carries 10.4 fF from CCC's 31 x 31 um Metal5 bottom plate and 5.6 fF from the
varactor's gate bar = 16.0 fF of 20.1. **Routing C left: 8.4 fF on gp** (LA lead, feed, 44 um Metal5
bus to the far A block, drops, towers) **and 4.1 fF on vgp** (drop, tower, RRG head) per half, about
100 MHz of f_high at typ; the device-intrinsic part about 230 MHz; sp, tp and couplings the rest of
the 311 MHz (5.348 -> 5.037 GHz). Tried and measured (typ, lumped, f_high): one-row plan 4.17 GHz;
compact plan first cut 4.97; tank gates on a pad instead of an M2 bar, buses apart 4.98 -> 5.02;
1 um towers 5.03; M5 plate margin 1-4 um around CCC (to catch its top plate's fringe): vgp +1.1 to
+4.9 fF for gp -0.3 to -1.1 fF, worse, not kept.

## Full RC netlist (wire R kept)

Operating point, typ (`vco_pex.spice` vs lumped): core current 3.370 vs 3.465 mA (-2.7 %; the old
one-row layout: 3.06 mA, -12 %), IREF 543 vs 535 mV. The Kelvin strap works: source potential of
the tail fingers 6.4-7.1 mV (p) and 8.4-9.1 mV (n), of the two mirror fingers 6.3 and 8.3 mV,
each beside its own tail: the mirror sees its tail's source to within 0.8 mV (the old layout had the
tails' 1.7 mA in thin straps and the VSS track that the mirror's source did not share: -12 %). The remaining -2.7 % is the tails' lower Vds (IR drop in the load, source and rppd
heads: tail drain 373-393 vs 411 mV).

| RC netlist figure | typ | ff | ss |
| --- | --- | --- | --- |
| start-up, Vtune 0.6 V (lab-3 start-up bench; limit 20 ns) | 6.34 ns (`ubrio ref lab5` row post_startup_rc) | 5.07 ns | 8.69 ns |
| settled differential amplitude (half Vpp) | 386 mV | 369 mV | 394 mV |
| f at Vtune 0 / 1.2 V (tuning-deck method, 2 points; C1 11 x 11 um) | 4.465 / 5.010 GHz | 4.495 / 5.079 GHz | 4.428 / 4.933 GHz |
| **C1 10 x 10 um**: f_low / f_high (CI short tuning form, 4 points) | 4.540 / 5.117 GHz | 4.562 / 5.177 GHz | 4.509 / 5.048 GHz |
| **C1 10 x 10 um**: tuning range | 11.96 % | 12.62 % | 11.29 % |
| **C1 10 x 10 um**: start-up, Vtune 0.6 V | 6.61 ns (`ubrio ref lab5`) | | |
| **(after)** start-up, Vtune 0.6 V | 7.02 ns (`ubrio ref lab5`) | not run | not run |
| **(after)** f_low / f_high (CI short tuning form, 4 points) | 4.533 / 5.107 GHz | 4.557 / 5.166 GHz | 4.501 / 5.039 GHz |
| **(after)** tuning range | 11.91 % | 12.53 % | 11.28 % |

ff and ss start-up and the f columns: the same deck text run by hand on `vco_pex.spice` (ngspice,
load average 2-15, 8-14 min per run). The RC netlist starts at every corner (the old one did not),
about 1.6-2x slower than the lumped one at Vtune 0.6 V (3.5 / 3.3 / 4.2 ns), with the same settled
amplitude (384 / 369 / 404 mV lumped); its band
sits 25-30 MHz below the lumped one (series R of the tank's caps): with C1 11 x 11 um f_high at ss missed
by 67 MHz on the RC netlist; with C1 10 x 10 um it passes by 48 MHz at ss (typ 117, ff 177 MHz).

## The tank change in lab 3 (proposed here, made in lab 3 on 16 Dec 2026, session 3)

vco.sch feeds labs 1, 2 and 4: it is not edited by lab 5. Its tank was sized with 5 % of f_high
margin at ss (5.254 GHz) and a compact layout takes 5.6 % (lumped) to 6.1 % (RC). Options measured on
the post-layout netlist (the same extraction with the one size changed: the plate parasitics of the
changed cap are left as drawn, a slight overestimate), ss, f_low / f_high / range:

| change in vco.sch | ss f_low | ss f_high | ss range | note |
| --- | --- | --- | --- | --- |
| none (as laid out) | 4.427 GHz | 4.958 GHz | 11.3 % | fails f_high |
| **C1 (CC1p/CC1n) 11x11 -> 10x10 um** | 4.506 GHz | **5.075 GHz** | 11.9 % | recommended |
| inductor3 d 180 -> 172 um | 4.544 GHz | 5.092 GHz | 11.4 % | changes L, Q: labs 1, 2, 4 |
| varactors m 17 -> 15 | 4.505 GHz | 4.998 GHz | 10.4 % | not enough |
| CCC 30x30 -> 27x27 um | 4.449 GHz | 4.967 GHz | 11.6 % | not enough |

**Proposed: C1 = 10x10 um (both halves).** Post-layout short form (lumped, every row, typ/ff/ss,
`post.short_sheet`): all pass, f_high 5.145 / 5.208 / 5.075 GHz (typ/ff/ss, ss margin +75 MHz,
1.5 %), f_low 4.532 / 4.552 / 4.506 GHz, range 12.7 / 13.5 / 11.9 %, start-up 3.6 / 3.2 / 4.3 ns,
swing 797 / 764 / 829 mV, oxide <= 1.02 V, H2 <= -57 dBc. RC netlist, ss: 4.509 / 5.049 GHz (+49 MHz).
Pre-layout (schematic with C1 10x10): f 4.745-5.474 (typ), 4.767-5.551 (ff), 4.717-5.389 GHz (ss),
i.e. 7.8 % of f_high margin at ss, room for the ~6 % a layout takes. Lab 3 must re-run its own table
(and labs 1, 2, 4 their checks) with it; lab 5 then re-runs unchanged (the flow reads every size).

## CI short form

`tests/test_layout_flow.py` (module docstring): DRC, LVS, ring, area, extraction, tank-net C, the
lab-3 rows current/startup/tuning/swing/h2 at typ/ff/ss on the lumped extraction (start-up and swing
at Vtune 0.6 V only, tuning on 4 Vtune points), the three faults. f_high at ss is a strict xfail
(`KNOWN_GAPS`) until lab 3's tank has room. Measured with `taskset -c 2,3` on the shared machine:
**2 min 59 s** wall (3.6 min CPU; 18 passed, 1 xfailed) at load average 3-6; 10 min 37 s at load
average 12-18 (DRC alone then took 383 s). Largest items at the lower load: short-form benches 63 s,
DRC 55 s (+ 38 s for the spacing-cut fault's DRC), the shorted VCO's extraction and start-up 18 s.
**(after)** the bias change: 18 passed in 2 min 26 s (`taskset -c 2,3,4`, load average 4-5); the strict
xfail is gone since C1 10 x 10 um.
