# Lab 5 — Layout of the VCO: DRC, LVS, guard ring, RC extraction

You lay out the lab-3 VCO (cell `vco`, pins `VDD VSS VTUNE IREF OUTP OUTN`) **by script**, with the
kit's PCells (library `SG13_dev`), and prove it with the kit's own decks. The layout generator
reads the device list and every size from the block's xschem LVS netlist, so the layout follows
the schematic: change a size in `vco.sch`, rebuild, re-check.

![layout](vco_layout.png)
![core](vco_core.png)

## Commands

    make gds            # build/lab5/vco.gds
    make lab5-checks    # DRC, LVS, guard-ring rule, Magic RC extraction, area
                        # -> build/lab5/results.txt: drc_errors= lvs_match= ring_ok= area_mm2= source=

Netlist source: `labs/lab3_vco/xschem/vco.sch`, netlisted with
`xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set lvs_netlist 1'`;
while that schematic does not exist, `tests/cases/lab5_vco_stub.cir` (same device kinds).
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
| `src/ubrio/layout/pex.py` | Magic RC extraction of the core, inductor model re-attached -> `build/lab5/vco_pex.spice` |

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
   reaching its track by a straight Metal3 vertical. Track width (`track_width`) sets the series
   resistance of the tank and supply nets. *Check:* DRC (spacing/width/enclosure/area), LVS
   (opens and shorts), and the extracted R/C in `vco_pex.spice`.
5. **Passives.** MIM plates brought out on their own metals (bottom plate Metal5, top plate
   TopMetal1) to via stacks outside the plate; rppd with its two ends landing in different
   columns. *Check:* DRC, LVS (w, l compared).
6. **Inductor placement.** The kit spiral sits above the channel, its ports extended away from the
   keep-out and brought down by via stacks. *Check:* LVS extracts it as `inductor3` and compares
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
- **RC extraction**: Magic (`extresist`, `cthresh 0`) on the flattened layout *without the spiral*:
  Magic treats the kit inductor as non-electrical, so the spiral would extract as one net with
  LA shorted to LB. Our pi model (`models/ubrio_inductor.lib`, subckt `inductor3`) is attached at
  the nets of its ports in the wrapper subckt `vco` (same pins as the block) in
  `build/lab5/vco_pex.spice`. The port extensions and via stacks of the spiral *are* extracted.
- **Faults** (each must be caught; `tests/test_layout_flow.py`): `short_outp_outn` (Metal3
  bridge, LVS fails), `spacing_cut` (Metal1 sliver at half the minimum space in the core, DRC M1.b
  fails), `no_guard_ring` (rule script fails). Build one with
  `vco.write_gds(netlist, out, vco.Options(fault="spacing_cut"))`.

## Measured on the stub netlist (reference run, 8-core machine; `make lab5-checks`)

| figure | value | limit |
| --- | --- | --- |
| DRC markers (full kit deck, `--no_density`) | 0 | 0 |
| LVS (deep, strict ports) | match: 15 devices (1 inductor3, 4 cap_cmim, 6 sg13_lv_nmos, 4 rppd), no subcircuit left | match |
| guard ring rule | pass: 1 closed ring, 46 gate areas inside, 0 outside, closed Metal1 loop, 1.5 um clearance | pass |
| area (bounding box, inductor included) | 250.2 x 292.0 um = 0.0731 mm² | 0.25 mm² |
| RC extraction of the core | 54 device instances, 681 R, 127 C | — |
| run times | GDS 0.3 s, DRC 16-22 s, LVS 3-6 s, ring rule < 0.1 s, Magic 0.4 s | flow < 5 min |

The post-layout `vco` (typ corner, Vtune 0.6 V, Iref 200 uA into IREF) solves an operating
point in ngspice: V(OUTP) = V(OUTN) = 1.1999 V, supply current 622 uA (stub sizes, not the lab-3 design).
These figures are for `tests/cases/lab5_vco_stub.cir`; rerun `make lab5-checks` once
`labs/lab3_vco/xschem/vco.sch` exists (the flow then netlists it and says `source=vco.sch`).

Not supported (the flow stops with a message): rppd with bends (`b>0`: the kit PCell with l=10u b=1
extracts as l=11u, measured, so LVS fails on l), device kinds other than sg13_lv_nmos, cap_cmim,
rppd, inductor/inductor3.
