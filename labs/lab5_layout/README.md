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
    python -m ubrio.layout.post --short --netlist build/lab5/vco_pex_c.spice   # the CI short form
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
| `src/ubrio/layout/geometry.py` | `mos`, `guard_ring`, `cmim`/`cmim_plain`, `rppd`/`rppd_horizontal`, `inductor_ports`, `oriented` (flip/mirror), `tower` (via stacks from the kit rules), `route_tracks` |
| `src/ubrio/layout/vco_plan.py` | the compact floor plan: device roles read from the nets, placement, tank wiring, channel, bottom row |
| `src/ubrio/layout/vco.py` | `Options` (every layout knob), `build`, the fault variants |
| `src/ubrio/layout/checks.py` | kit DRC (`run_drc.py --no_density`) and LVS (`run_lvs.py --run_mode=deep`) |
| `rules/guard_ring.py` | the layout rule script (KLayout Python) |
| `src/ubrio/layout/pex.py` | Magic extraction of the core, inductor model re-attached -> `build/lab5/vco_pex.spice` (RC), `vco_pex_c.spice` (lumped) |
| `src/ubrio/layout/post.py` | lab-3 benches on an extracted netlist (or the schematic: `--pre`); `--short`: the CI short form |
| `src/ubrio/layout/compare.py` | pre- vs post-layout table from two run folders |
| `src/ubrio/layout/ref.py`, `labs/lab5_layout/flow.py` | `ubrio ref lab5`; `cace/vco_layout.yaml` lists the rows and points |
| `src/ubrio/layout/lab_faults.py` | `ubrio faults lab5` |

## The floor plan, and why

The tank decides the frequency. Measured on the schematic (typ, Vtune 1.2 V, f_high 5.35 GHz), each
fF added to a net moves f by: gate of the core pair / tank node `gp` -8.2 MHz, varactor gate `vgp`
-7.5 MHz, `gp`-to-source `sp` -3.5 MHz, core source `sp` -1.2 MHz, `sp`-to-drain -1.3 MHz, tail drain `tp`
-1.0 MHz, drain `OUTP` +0.3 MHz (`+20 fF` on both halves at a time). So the four tank nets `gp gn vgp
vgn` must be a few tens of um long, and nothing else matters much. The first layout (one row of all
devices, one M2 channel under the spiral) put 90-120 fF on each tank net and lost 18-22 % of the band.

    [ inductor3, ports LA LC LB ]
    [    CCCp    ][C1p]  LC (TM2)  [C1n][    CCCn    ]     LA's TopMetal1 lead lands on CCCp's top plate
    RRGp ~~~~~~~~~~~~ gp bus (M5) / gn bus (M4) ~~~~~~~~~~~~ RRGn
    ring[MCB 8f| MRa Tp | Vp | A B : B A | Vn | Tn MRb |MCB 8f]ring   core pair and varactors flipped: gates on top
        [MCB 7f|                                         |MCB 7f]       MOS cap on vbf: 2 blocks at each end, inside the ring
    ------- M2 channel: VSS VDD vb vbf ... tp tn OUTP OUTN IREF sp VTUNE sn -------
    [RF][bias network][RLp RDp][  C2p  ][  C2n  ][RDn RLn]   C2 right under C1, bottom plates joined (M5)

(`vco_core.png` above: caps, band, ring; the right half is the mirror image of the left.)

## Choices you make, and how each one is checked

1. **Tank caps at the ports.** The coupling cap CCC (gp-vgp, 30x30 um) sits right under the spiral's
   port, so LA's TopMetal1 lead lands on its top plate; C1 (gp-sp) beside it joined by a TM1 bridge.
   The top plates (TM1) carry the tank net, the bottom plates (Metal5) the varactor gate (CCC) and the
   core source (C1): the bottom plate has the larger C to substrate (Magic: 10.4 fF for the 30x30 plate,
   4.2 fF for its top plate), so it goes on the varactor node, not on the tank node.
   *Check:* LVS (P/M of each cap_cmim), DRC (MIM.c/d, TV1), the extracted C per tank net (`tests/test_layout_flow.py::test_tank_nets_compact`).
2. **Tank wiring out of the channel, in upper metal.** The core pair and the varactors are drawn
   flipped (gate bar on top, right under the caps); the varactor gate takes vgp straight from CCC's
   Metal5 plate (one 1 um drop and a via tower); gp reaches the two outer (A) blocks by a TM1 tab and
   a Metal5 bus, gn the inner (B) blocks by a Metal4 bus: two metals, two heights, one crossing. Tank
   gates land on a 1 um pad, not a Metal2 bar along the block (`gate_strap="pad"`): less gate C and
   none beside the source strap. *Check:* DRC, LVS, `Options.tank_pad`, `bus_width`, `bus_space` against the extracted C.
3. **Matching of the core pair.** `A B B A` along x (common centroid), the right two blocks the mirror
   image of the left two, one dummy poly stripe at each end at the finger pitch (on field oxide: not
   transistors, no dummy devices in the schematic). *Check:* LVS; the view above.
4. **C1 - C2 - core source.** C1's bottom plate drops on Metal3 (2 um) through the gap between the
   pair's A and B blocks, straight through the channel onto C2's top-plate tab: the tank current
   between C1 and C2 runs in one short line. The two C2 bottom plates (VSS) are joined by a 6 um
   Metal5 bar: their differential return never leaves the pair. *Check:* RC extraction (start-up).
5. **Tail and mirror: Kelvin source.** The mirror diode MR (m=2) is drawn as one finger beside each
   tail; the tail's and the finger's source straps (Metal2, 1.4 um, two vias per strip) are joined,
   so the mirror reads its source voltage on the tail's own strap and the VSS return's wire R drops
   out of the mirror ratio. *Check:* RC netlist operating point (below).
6. **Substrate guard ring.** One closed ptap ring (Activ + pSD + contacts + Metal1) around the one
   MOS row and the MOS capacitor MCB (item 10: a gate, so the rule wants it inside); every N+ active
   within 20 um of it (kit LU.b). *Check:* `rules/guard_ring.py` and LU.b.
7. **Channel for the rest.** One Metal2 track per non-tank net below the ring, Metal3 verticals:
   supplies 3 um, the core-current nets (source, drain, tail drain, 1.7 mA each) 2 um, others 1 um;
   the core sources at the top of the channel (shortest verticals) with VTUNE between the two halves.
   Block pins labelled at the centre of their track (the two halves see the pin at equal distance).
   *Check:* DRC, LVS, the router refuses touching verticals.
8. **Passives and rppd heads.** rppd heads strapped with a via1 array along the head and a via2
   array on a landing pad beyond it (the load and source resistors carry the core current); the
   varactor bias resistors (RGp/RGn, 60 um) lie along x in the band, their tank end on CCC's plate.
9. **Pins.** Labels on the Metal2 text layer (10/25) with a pin shape (10/2). *Check:* LVS, strict ports.
10. **Varactor-bias low-pass (vb -> RF 15.5k -> vbf, MCB ~30 pF; lab 4 README 4.4).** Any MOS with
   S = D = bulk on VSS is read as a MOS capacitor (`roles`). MCB (30 fingers 10 x 10 um) is split into
   two mirror-image halves at the two ends of the MOS row, each two blocks (8 + 7 fingers) stacked
   down from the row's top, inside the ring (`Options.mcap_place="ends"`, `mcap_rows=2`). At the ends no
   core vertical crosses its 3000 um² of gate poly: drawn under the row (`mcap_place="under"`, kept as
   an option, 0.1698 mm²) every source/drain vertical crossed it. The S/D straps go sideways (Metal2,
   via1 array) straight onto the ring's Metal1: VSS without a track. vbf: each RG's far end jogs on
   Metal3 (above the ring) into the gate landing of the upper block at its end; each block's gate
   landing drops to the vbf channel track, where RF (vertical, with the bias network) joins it; vbf
   never comes near a tank net. *Check:* LVS (MCB W=300u L=10u after combination, RF, RG l=60u), ring
   rule (162 gate areas inside), DRC incl. LU.b.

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
  Four stated edits of Magic's output: `rfmode=1` is put back on the MOS fingers whose schematic
  device has it (the layout draws the same ng=1 fingers; rfmode selects the model's gate network);
  nodes reached only by capacitors (the rppd bodies, the floating dummy poly: 42 fF in all, nearly
  all of it to VSS) are removed by star-mesh elimination, exact for an uncharged node (ngspice stops
  on them otherwise; the kit rppd model carries its body C itself, `postsim=0`); a block pin that the
  layout shorts to another (Magic `equiv`) is tied to it by a named 0 V alias; and in the RC netlist
  each net's C to VSS is taken back by its coupling C (`pex.undo_extresist_coupling`): Magic's
  `extresist` puts every net's coupling C to ground a second time (measured on two parallel Metal3
  strips: C to substrate 2.95 fF lumped, 5.30 fF with extresist = 2.95 + the 2.35 fF coupling; on the
  VCO 193 fF in all, gp 29 -> 21 fF). After it, the RC and lumped netlists carry the same C per net.
  `vco_pex_c.spice` is the **lumped** variant: no wire R (`extresist` off) and parallel fingers with
  the same nets folded into `m=` (ad/as/pd/ps averaged): it runs the lab-3 benches in minutes;
  the RC netlist (1808 R, 147 devices) takes ~8 min per 25 ns start-up transient (moderate load).
- **Faults** (each must be caught; `ubrio faults lab5`, `tests/test_layout_flow.py`): `short_outp_outn`
  (Metal3 bridge in an M3-free column: LVS fails, and the extracted faulty VCO does not start in the
  lab-3 start-up bench), `spacing_cut` (Metal1 sliver at half the minimum space beside a core block's gate bar, DRC M1.b
  fails), `no_guard_ring` (rule script fails). Build one with
  `vco.write_gds(netlist, out, vco.Options(fault="spacing_cut"))`.

## Measured on the real `vco.sch`: after the varactor-bias low-pass (16 Dec 2026)

Schematic: `labs/lab3_vco/xschem/vco.sch` (CG Colpitts, AC-coupled varactors, vb bias divider, **RF +
MCB low-pass to vbf, RGp/RGn 60 um (15.5 kohm) from vbf**, inductor3 w=10u s=2.1u d=180u nr_r=4, C1 10 x 10 um).
The flow reads every size from it. Shared machine, 3 cores (`taskset -c 2,3,4`), load average 4-6.

| figure | after the bias change | before it (C1 10x10, RG from vb) | limit |
| --- | --- | --- | --- |
| DRC markers (full kit deck, `--no_density`: not a finished tile) | **0** | 0 | 0 |
| LVS (deep, strict ports) | **match**: 25 devices (1 inductor3, 7 cap_cmim, 9 rppd, 8 sg13_lv_nmos after parallel fingers are combined; MCB as W=300u L=10u) | match, 23 devices | match |
| guard ring rule | **pass**: 1 closed ring, 162 gate areas inside (MCB's 30 included), 0 outside, closed Metal1 loop, 1.5 um clearance | pass, 132 gates | pass |
| area (bounding box, inductor included) | 332.7 x 503.7 um = **0.168 mm²** (ring 28 um tall: the MCB stacks) | 332.7 x 483.0 um = 0.161 mm² | 0.25 mm² |
| extraction | RC: 178 devices, 3264 R, 498 C; lumped: 135 C | RC 147 devices, 1808 R | - |
| extracted C per tank net (lumped) | gp 21.1, gn 21.6, vgp 20.1, vgn 20.1 fF | 21.0 / 21.4 / 20.1 / 20.1 fF | test 25 fF |
| run times | GDS 1 s, DRC 38-40 s, LVS 10 s, ring < 1 s, Magic 5 s (RC) / 1.3 s (lumped) | DRC 33 s, LVS 8 s (idle) | - |

`ubrio ref lab5` (after the bias change): **PASS, 14/14 points**; tightest f_high at ss **5.068 GHz
(+68 MHz, 1.4 %)** (typ 5.138, ff 5.200 GHz; f_low 4.526 / 4.546 / 4.500 GHz); RC start-up (typ, Vtune 0.6 V)
7.02 ns; 8 min 9 s wall with 3 jobs at load ~8 (before: 5.075 GHz at ss, RC start-up 6.61 ns). The layout
was first drawn (by the layout engineer) for a variant with RGp/RGn halved to 30 um; with the landed 60 um
feeds the same plan gives the same area and C per net (checked with `python -m ubrio.layout.pex`).
`ubrio faults lab5`: all 3 caught (short_outp_outn: LVS mismatch and no oscillation of the faulty
extraction; spacing_cut: DRC M1.b 2; no_guard_ring: the rule script finds 0 rings), 54 s.
`pytest tests/test_layout_flow.py tests/test_layout_netlist.py` (`taskset -c 2,3,4`): 18 passed in
2 min 26 s at load average 4-5.

## Post-layout: lab-3 benches on the extracted VCO

Pre- vs post-layout figures per corner, with margins, the C per net before/after and the RC-netlist
figures: [docs/lab5_postlayout.md](../../docs/lab5_postlayout.md). In short: the compact plan lowers
the band by 4.5-6 % (after the bias change, typ: pre 4.746-5.474 GHz, post lumped 4.526-5.138 GHz; the
one-row plan lost 18-22 %). **Every lab-3 row passes at typ, ff and ss** (after the bias change: f_high
5.138 / 5.200 / 5.068 GHz lumped; RC netlist: see docs/lab5_postlayout.md). What is left on the tank nets is mostly the devices themselves (CCC's plates, the
gate bars: 12.6 of gp's 21 fF, 16.0 of vgp's 20.1 fF), not wires: the schematic's tank, sized with 5 %
of f_high margin at ss, had no room for a layout (f_high at ss 4.958 GHz); lab 3's C1 went from 11x11 to
10x10 um for it (labs 1 and 2 followed). The full RC netlist starts (7.0 ns at typ after the bias change, 6.3 ns before; the Kelvin strap keeps the mirror's
source within 0.8 mV of its tail's), its band 25-30 MHz below the lumped one.

Not supported (the flow stops with a message): rppd with bends (`b>0`: the kit PCell with l=10u b=1
extracts as l=11u, measured, so LVS fails on l), device kinds other than sg13_lv_nmos, cap_cmim,
rppd, inductor/inductor3.
