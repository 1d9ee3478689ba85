# Lab 5 — Layout of the VCO: DRC, LVS, guard ring, RC extraction

You lay out the lab-3 VCO (cell `vco`, pins `VDD VSS VTUNE IREF OUTP OUTN`) **by script**, with the
kit's PCells (library `SG13_dev`), and prove it with the kit's own decks. The layout generator
reads the device list and every size from the block's xschem LVS netlist, so the layout follows
the schematic: change a size in `vco.sch`, rebuild, re-check.

![layout](vco_layout.png)
![core](vco_core.png)

## Commands

    make gds            # build/lab5/vco.gds
    make lab5-checks    # DRC, LVS, guard-ring rule, Magic extraction (RC and lumped), area
                        # -> build/lab5/results.txt: drc_errors= lvs_match= ring_ok= area_mm2= source=
    make lab5-post      # lab-3 benches on the extracted VCO at typ/ff/ss (build/lab5/post/)
    ubrio ref lab5      # all of it, judged: labs/lab5_layout/cace/vco_layout.yaml (points) with the
                        # post-layout rows judged against lab 3's own limits (labs/lab3_vco/cace/vco.yaml)
    ubrio faults lab5   # the three layout faults, each caught by its check

Netlist source: `labs/lab3_vco/xschem/vco.sch`, netlisted with
`xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set lvs_netlist 1'`
(and once more without `lvs_netlist`, to read `rfmode`, which the LVS netlist drops).
`python -m ubrio.layout.flow checks --netlist F` runs the flow on any netlist.

## Where the code is

| file | job |
| --- | --- |
| `src/ubrio/layout/kit.py` | PCell library, layer numbers (kit `layers_def.drc`), rule values (kit `sg13g2_tech_default.json`) |
| `src/ubrio/layout/netlist.py` | reads the CDL netlist into devices (kind, nets, sizes) |
| `src/ubrio/layout/geometry.py` | `mos`, `nmos_pair_common_centroid`, `guard_ring`, `cmim`, `rppd`, `inductor`, `route_tracks` |
| `src/ubrio/layout/vco.py` | floor plan of the VCO, and the fault variants |
| `src/ubrio/layout/checks.py` | kit DRC (`run_drc.py --no_density`) and LVS (`run_lvs.py --run_mode=deep`) |
| `rules/guard_ring.py` | the layout rule script (KLayout Python) |
| `src/ubrio/layout/pex.py` | Magic extraction of the core, inductor model re-attached -> `build/lab5/vco_pex.spice` (RC), `vco_pex_c.spice` (lumped) |
| `src/ubrio/layout/post.py` | lab-3 benches on an extracted netlist (or the schematic: `--pre`) |
| `src/ubrio/layout/ref.py`, `labs/lab5_layout/flow.py` | `ubrio ref lab5`; `cace/vco_layout.yaml` lists the rows and points |
| `src/ubrio/layout/lab_faults.py` | `ubrio faults lab5` |

## Choices you make, and how each one is checked

1. **Finger count and strapping of each MOS.** The PCell does not strap its fingers: gates are
   joined by a poly bar with a contact row below the active, sources and drains by two Metal2
   bars across it. Too few fingers make a long gate (gate resistance); too many make the
   finger too narrow for two straps (the generator stops with a message).
   *Check:* LVS compares W, L and the device count (parallel fingers are combined, `m` copies
   are drawn as one finger array); an unstrapped finger shows up as an extra device.
2. **Matching of the core pair.** The pair is split into halves in an `A B B A` order (common
   centroid along x) and flanked by `dummies` dummy poly stripes at the finger pitch. The dummies
   lie on field oxide, so they are not transistors and the schematic needs no dummy devices.
   Dummy *transistors* (poly on Activ, all terminals on VSS) would be extracted by LVS and must
   then be in the schematic too. *Check:* LVS (sizes, connectivity); the matching itself is
   judged by looking at the layout (the core view above).
3. **Substrate guard ring.** One closed ptap ring (Activ + pSD + contacts + Metal1) around every
   MOS device, tied to VSS; its width (`ring_width`) and clearance are parameters.
   *Check:* `rules/guard_ring.py` (one closed ring, every gate inside its hole, contacts present,
   closed Metal1 loop) and the kit DRC latch-up rule LU.b (every N+ active within 20 um of a tie).
   The ring also defines how the substrate reaches VSS: LVS sees bulks and bodies on VSS.
4. **Routing.** One Metal2 track per net in a channel above the devices, each device terminal
   reaching its track by a straight Metal3 vertical with a via array. Track order: one
   half-circuit's nets, the shared quiet nets (supplies, bias, Vtune), the other half mirrored,
   and the inductor's port nets on top (LA, LC, LB), right under the ports. `track_width`,
   `track_space` and `vertical_width` (default 2/2/2 um) trade series R against C; the router
   refuses verticals of two nets that would touch. *Check:* DRC (spacing/width/enclosure/area), LVS
   (opens and shorts), and the extracted R/C in `vco_pex.spice`.
5. **Passives.** MIM plates brought out on their own metals (bottom plate Metal5, top plate
   TopMetal1) to via stacks outside the plate; rppd with its two ends landing in different
   columns. *Check:* DRC, LVS (w, l compared).
6. **Inductor placement.** The kit spiral sits above the channel, centred on the row, its ports
   extended away from the keep-out and brought down by via stacks. The generator warns when
   `s`/`w` is below the PCell's declared `Smin`/`Wmin`. *Check:* LVS extracts it as `inductor3` and compares
   w, s, d, nr_r (5 % tolerance); area from the bounding box, inductor included (limit 0.25 mm²).
7. **Pins.** Labels on the Metal2 text layer (10/25) with a pin shape (10/2): read by the LVS
   deck and by Magic. *Check:* LVS in strict port mode.

## What the checks are

- **DRC**: the kit's full KLayout deck with `--no_density`: density and fill rules
  (AFil.g, GFil.g, Mx.j, TM1.c, TM2.c) apply only to a finished, filled tile, not to a block.
  Every other rule runs. Pass = 0 markers.
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against the block's CDL netlist, strict ports.
  If the schematic leaves bulks on the kit global `sub!`, the flow compares with `sub!` named VSS
  and says so: the ring is what ties the substrate to VSS.
- **Guard ring**: `python rules/guard_ring.py GDS vco` (or `klayout -b -r rules/guard_ring.py -rd gds=GDS -rd top=vco`).
- **Extraction**: Magic (`extresist`, `cthresh 0`) on the flattened layout *without the spiral*:
  Magic treats the kit inductor as non-electrical, so the spiral would extract as one net with
  LA shorted to LB. Our pi model (`models/ubrio_inductor.lib`, subckt `inductor3`) is attached at
  the nets of its ports in the wrapper subckt `vco` (same pins as the block) in
  `build/lab5/vco_pex.spice`. The port extensions and via stacks of the spiral *are* extracted.
  On the extraction copy every routed net gets a label, so the core's ports include the tank nets.
  Three stated edits of Magic's output: `rfmode=1` is put back on the MOS fingers whose schematic
  device has it (the layout draws the same ng=1 fingers; rfmode selects the model's gate network);
  nodes reached only by capacitors (the rppd bodies, the floating dummy poly: ~3.5 fF in all) are
  removed by star-mesh elimination, exact for an uncharged node (ngspice stops on them otherwise);
  a block pin that the layout shorts to another (Magic `equiv`) is tied to it by a named 0 V alias.
  `vco_pex_c.spice` is the **lumped** variant: no wire R (`extresist` off) and parallel fingers with
  the same nets folded into `m=` (ad/as/pd/ps averaged): it runs the lab-3 benches in minutes,
  the RC netlist (1488 R, 147 devices) takes ~10-20 min per transient on this machine.
- **Faults** (each must be caught; `ubrio faults lab5`, `tests/test_layout_flow.py`): `short_outp_outn`
  (Metal3 bridge in an M3-free column: LVS fails, and the extracted faulty VCO does not start in the
  lab-3 start-up bench), `spacing_cut` (Metal1 sliver at half the minimum space in the core, DRC M1.b
  fails), `no_guard_ring` (rule script fails). Build one with
  `vco.write_gds(netlist, out, vco.Options(fault="spacing_cut"))`.

## Measured on the real `vco.sch` (reference run, shared 8-core machine; `make lab5-checks`)

Schematic snapshot: `labs/lab3_vco/xschem/vco.sch` sha1 `72dfef34` (working tree of 16 Dec, 03:52: CG
Colpitts with AC-coupled varactors and a vb bias divider; lab 3 is still re-sizing it, the flow
follows: it reads every size from the LVS netlist).

| figure | value | limit |
| --- | --- | --- |
| DRC markers (full kit deck, `--no_density`) | **18, all TM2.b on the spiral's 45-degree segments** | 0 |
| LVS (deep, strict ports) | match: 23 devices (1 inductor3, 7 cap_cmim, 8 rppd, 7 sg13_lv_nmos after parallel fingers are combined) | match |
| guard ring rule | pass: 1 closed ring, 132 gate areas inside, 0 outside, closed Metal1 loop, 1.7 um clearance | pass |
| area (bounding box, inductor included) | 385.5 x 466.5 um = 0.180 mm² | 0.25 mm² |
| extraction | RC: 147 devices, 1488 R, 387 C; lumped: 150 C, fingers folded | — |
| run times (loaded machine) | GDS 0.5-1 s, DRC 21-57 s, LVS 4-12 s, ring < 0.1 s, Magic 1-2 s per variant | flow < 5 min |

**Why DRC is not 0.** `vco.sch` draws `inductor3` with `s=2u`; the kit PCell declares `Smin=2.1u`
(`inductors_code.py`, `defineParamSpecs`). Measured on a lone PCell (w=10u d=180u nr_r=4): s=2u gives
18 TM2.b markers (snapped diagonals at ~1.98 um), s=2.1u gives 0. With s=2.1u in a copy of the
netlist the whole block is DRC 0, LVS match, ring pass, 0.134 mm² (earlier layout). The layout
draws exactly what the schematic says (LVS compares s within 5 %); the fix belongs in `vco.sch`
(s >= 2.1u, and the inductor model then re-checked in lab 3). The flow warns about it.
`--no_density`: the density/fill rules (AFil.g, GFil.g, Mx.j, TM1.c, TM2.c) apply to a finished,
filled tile, not to a block; every other rule of the kit deck runs.

`ubrio ref lab5` (same snapshot): **FAIL, 7/13 points** - drc_errors FAIL (18), lvs_match, ring_ok,
area_mm2, post_current, post_startup, post_swing PASS; post_tuning FAIL (f_high, tuning range),
post_h2 and post_mc FAIL (no figure: the FFT bench finds too few periods at ~4 GHz); layout checks
54 s, post-layout benches 1958 s (2 jobs, loaded machine).
`ubrio faults lab5`: all 3 caught - short_outp_outn: LVS mismatch and no oscillation of the faulty
extraction (start-up bench, 175 s); spacing_cut: DRC M1.b 1 (+ the 18 TM2.b); no_guard_ring: rule
script finds 0 rings. `pytest tests/test_layout_flow.py tests/test_layout_netlist.py`: 16 tests,
100 s on this machine; `test_drc_clean` fails (18 TM2.b) until vco.sch uses s >= 2.1u.

## Post-layout: lab-3 benches on the extracted VCO

Pre- vs post-layout figures per corner, with margins: [docs/lab5_postlayout.md](../../docs/lab5_postlayout.md).
In short: the layout **lowers the oscillation frequency by ~18-22 %** (typ: pre 4.67-5.35 GHz,
post lumped 3.85-4.17 GHz), so `f_high >= 5 GHz` and `tuning range >= 10 %` fail post-layout at typ,
ff and ss, and the H2 bench (20 periods counted from 3.5 ns, sized for ~5 GHz) gets too few periods.
Why: wiring capacitance on the tank side. Each tank net carries 90-120 fF of extracted C (gp 110 fF,
of it 61 fF to substrate: M2 track ~500 um², M3 verticals ~930 um², MIM top-plate stacks), the
varactor node vgp another ~90 fF through the 30x30 um coupling cap, and the source node sp ~115 fF
through C1. The one-row floor plan spreads the block over ~380 um, so the tank nets are long.
What was done: tracks of the two half-circuits kept apart with quiet nets between them (gp-gn
coupling 33 fF -> 2.4 fF), port nets on top (no free gap under the ports: 0.209 -> 0.180 mm²),
track space 2 um. Measured at typ (lumped): 2-um wires 3.85-4.17 GHz, 1-um wires 4.02-4.40 GHz:
thinner wires alone cannot recover 18 %. The remedy is a compact floor plan (devices and caps
under/around the spiral's ports, tank nets a few tens of um long) and, in lab 3, a tank with
room for layout C (pre-layout f_high margin is 5-7 %).

The full RC netlist (wire R kept) does **not** start in the lab-3 start-up bench at typ, Vtune 0.6 V
(amplitude 0 at 25 ns; the lumped netlist starts in 9 ns). Its operating point shows why: the core
current drops 3.47 -> 3.06 mA (-12 %) because the mirror's VSS return has resistance (IREF 535 -> 550
mV, tail node tp 411 -> 369 mV): the tails' 1.7 mA each flow in the thin M2 strap bars and the VSS
track while the diode MR's do not. Measured, not yet fixed: the tails and MR need a common, wide
source strap (Kelvin) and wider strap bars. `ubrio ref lab5` therefore runs the post-layout rows on
the lumped netlist (stated in `cace/vco_layout.yaml`), which misses exactly this effect.


Not supported (the flow stops with a message): rppd with bends (`b>0`: the kit PCell with l=10u b=1
extracts as l=11u, measured, so LVS fails on l), device kinds other than sg13_lv_nmos, cap_cmim,
rppd, inductor/inductor3.
