"""Assemble the VCO layout from its LVS netlist: the device list and every size come from there.

Floor plan: compact, the tank at the spiral's ports (see vco_plan.py for the drawing and the reasons):
    [ inductor3 ]
    [CCCp][C1p]  LC  [C1n][CCCn]          tank nets gp/gn/vgp/vgn: TM1 leads, M5/M4 buses, tens of um
    ring[MCB| MR Tp | Vp | A B B A | Vn | Tn MR |MCB]ring      MOS caps on vbf at the ends, inside the ring
    ---------------- M2 channel, one track per non-tank net ----------------
    [bias] [RLp RDp] [C2p][C2n] [RDn RLn]     C2 right under C1 (one straight M3 line between them)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ubrio.layout import geometry as g
from ubrio.layout.kit import rule, snap
from ubrio.layout.netlist import Block, Device, read_block

SUBSTRATE = ("VSS", "sub!")   # the guard ring ties the p-substrate (kit global sub!) to VSS


@dataclass
class Options:
    dummies: int = 1            # dummy devices at each end of the core pair
    ring_width: float = 1.0     # guard ring width, um
    ring_clearance: float = 1.5  # ring hole margin around the enclosed devices, um
    track_width: float = 1.0    # M2 channel track width, um
    vertical_width: float = 1.0  # M3 verticals/landing pads, um (via arrays fill them)
    track_space: float = 1.0    # space between channel tracks, um (kit minimum 0.24: coupling C)
    device_gap: float = 2.0     # space between blocks in the row, um
    port_gap: float = 2.0       # inductor port pins to the top of the coupling caps, um
    cap_gap: float = 2.0        # between the coupling cap and C1 plates, um
    bus_width: float = 1.0      # gate buses of the core pair (M5 / M4), um
    core_bar: float = 0.8       # source/drain strap height of the core pair (M2), um (2 via rows)
    tail_bar: float = 1.4       # source/drain strap height of tails and mirror (M2), um
    kelvin_gap: float = 1.0     # tail to mirror finger, um (their source straps are joined)
    tap_width: float = 4.0      # centre-tap (VDD) TopMetal2 lead width, um
    bus_space: float = 2.0      # extra y distance between the gp (M5) and gn (M4) gate buses, um
    tank_pad: float = 1.0       # gate landings and via towers on the tank nets (M2..M5 pads), um
    pair_gap: float = 3.0       # between the A and B blocks of the core pair (C1's drop runs there), um
    tank_drop_width: float = 2.0   # C1 -> C2 drop (Metal3) and its towers, um
    c2_bar: float = 6.0         # Metal5 bar joining the C2 bottom plates, um
    supply_track_width: float = 3.0   # VDD/VSS channel tracks (the C2 and tail return), um
    current_track_width: float = 2.0  # core source/drain and tail-drain tracks (1.7 mA each), um
    supply_vertical_width: float = 1.0  # VDD/VSS M3 verticals, um (<= the column pitch allows)
    mcap_place: str = "ends"    # MOS capacitors (S = D = VSS): "ends" of the MOS row or "under" it (in the ring)
    mcap_rows: int = 2          # blocks stacked per end ("ends", fingers split evenly) or under the row ("under")
    fault: str = ""             # "" | short_outp_outn | spacing_cut | no_guard_ring


@dataclass
class VcoLayout:
    canvas: g.Canvas
    block: Block
    placed: list[g.Placed]
    ring: g.Placed | None
    tracks: dict[str, db.DBox]
    core_names: list[str] = field(default_factory=list)
    labels: dict[str, tuple] = field(default_factory=dict)   # tank nets: (metal key, x, y), no track
    core_placed: list[g.Placed] = field(default_factory=list)

    @property
    def bbox(self) -> db.DBox:
        return self.canvas.top.dbbox()

    def area_mm2(self) -> float:
        b = self.bbox
        return b.width() * b.height() * 1e-6


def core_pair(block: Block) -> tuple[Device, Device] | None:
    """The two equal nmos with a drain or gate on the inductor's outer ports (the oscillating pair:
    drains on the tank in a cross-coupled core, gates on it in a common-gate Colpitts). Varactors
    (S = D) are not candidates."""
    inds = block.of_kind("inductor3") + block.of_kind("inductor2")
    if not inds:
        return None
    tank = {inds[0].nets["LA"], inds[0].nets["LB"]}
    cands = [d for d in block.of_kind("nmos") if d.nets["S"] != d.nets["D"]
             and (d.nets["D"] in tank or d.nets["G"] in tank)]
    if len(cands) != 2:
        return None
    a, b = cands
    if any(abs(a.params[k] - b.params[k]) > 1e-12 for k in ("w", "l", "ng", "m")):
        return None
    return a, b


def build(block: Block, opt: Options = Options()) -> VcoLayout:
    """Compact floor plan (src/ubrio/layout/vco_plan.py): tank at the spiral's ports, channel below."""
    from ubrio.layout.vco_plan import Plan
    cv = g.Canvas(block.name)
    g.set_vertical_width(opt.vertical_width)
    for d in block.of_kind("nmos"):
        if d.nets["B"] not in SUBSTRATE:
            raise ValueError(f"{d.name}: bulk on {d.nets['B']}; the layout ties the substrate to VSS")
    pair = core_pair(block)
    if pair is None:
        raise ValueError("no core pair found (two equal nmos with the gate or drain on the inductor ports)")
    plan = Plan(cv, block, pair, opt).build()
    tracks = plan.tracks
    for net in block.pins:
        if net not in tracks:
            raise ValueError(f"block pin {net} connects to no device")
        t = tracks[net]
        # label at the track centre: the two halves see the pin at the same wire distance
        cv.label("m2", net, t.center().x, t.center().y, t)
    lay = VcoLayout(cv, block, plan.placed, plan.ring, tracks, plan.core_names, plan.labels, plan.core_placed)
    if opt.fault:
        apply_fault(lay, opt.fault)
    return lay


def apply_fault(lay: VcoLayout, fault: str) -> None:
    cv = lay.canvas
    if fault == "short_outp_outn":
        a, b = lay.tracks["OUTP"], lay.tracks["OUTN"]
        lo, hi = (a, b) if a.bottom < b.bottom else (b, a)
        wv = g.vertical_width()
        # the bridge must touch nothing but the two tracks: first x in their common span clear of M3
        m3 = db.Region(cv.top.begin_shapes_rec(cv.li("m3")))
        sp = rule("Mn_b") + 0.01
        x = None
        xs = max(a.left, b.left) + wv
        while xs < min(a.right, b.right) - wv:
            probe = db.DBox(xs - wv / 2 - sp, lo.center().y - wv / 2 - sp, xs + wv / 2 + sp, hi.center().y + wv / 2 + sp)
            if (m3 & db.Region(probe.to_itype(cv.ly.dbu))).is_empty():
                x = snap(xs)
                break
            xs += 0.5
        if x is None:
            raise ValueError("short_outp_outn: no free M3 column across the OUTP and OUTN tracks")
        cv.box("m3", db.DBox(x - wv / 2, lo.center().y - wv / 2, x + wv / 2, hi.center().y + wv / 2))
        for t in (lo, hi):
            cv.stack("m2", "m3", x, snap(t.center().y))
    elif fault == "spacing_cut":
        # a metal1 sliver at half the minimum space beside a core block's gate bar, on its free side
        core = lay.core_placed[0]
        bar, act = core.boxes["G_m1"], core.active
        sp = snap(rule("M1_b") / 2)
        if act.center().y < bar.center().y:
            cv.box("m1", db.DBox(bar.left, bar.top + sp, bar.right, bar.top + sp + 0.3))
        else:
            cv.box("m1", db.DBox(bar.left, bar.bottom - sp - 0.3, bar.right, bar.bottom - sp))
    elif fault == "no_guard_ring":
        pass  # handled in build(): the ring is never drawn
    else:
        raise ValueError(f"unknown fault '{fault}'")


FAULTS = ("short_outp_outn", "spacing_cut", "no_guard_ring")


def write_gds(netlist: Path, out: Path, opt: Options = Options(), cell: str = "vco") -> VcoLayout:
    lay = build(read_block(netlist, cell), opt)
    out.parent.mkdir(parents=True, exist_ok=True)
    lay.canvas.ly.write(str(out))
    return lay
