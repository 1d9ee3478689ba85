"""Assemble the VCO layout from its LVS netlist: the device list and every size come from there.

Floor plan (one row, a routing channel, the spiral on top):
    [rppd ...] [guard ring: dummies A B B A dummies | varactors | other nmos] [gap] [cmim ...]
    ----------------------- M2 tracks, one per net --------------------------------------
                              [ inductor centred over the gap ]
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ubrio.layout import geometry as g
from ubrio.layout.kit import rule, snap
from ubrio.layout.netlist import Block, Device, read_block

UM = 1e6
SUBSTRATE = ("VSS", "sub!")   # the guard ring ties the p-substrate (kit global sub!) to VSS


@dataclass
class Options:
    dummies: int = 1            # dummy devices at each end of the core pair
    ring_width: float = 1.0     # guard ring width, um
    ring_clearance: float = 1.5  # ring hole margin around the enclosed devices, um
    track_width: float = 2.0    # M2 channel track width, um
    vertical_width: float = 2.0  # M3 verticals/landing pads, um (via arrays fill them)
    track_space: float = 2.0    # space between channel tracks, um (kit minimum 0.24: coupling C)
    device_gap: float = 2.0     # space between blocks in the row, um
    fault: str = ""             # "" | short_outp_outn | spacing_cut | no_guard_ring


@dataclass
class VcoLayout:
    canvas: g.Canvas
    block: Block
    placed: list[g.Placed]
    ring: g.Placed | None
    tracks: dict[str, db.DBox]
    core_names: list[str] = field(default_factory=list)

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


def track_order(block: Block, pair: tuple[Device, Device] | None) -> list[str]:
    """Channel track order, bottom to top: one half-circuit's nets (pair device G, S, D and the nets one
    device away from them that the other half does not reach), the shared quiet nets (supplies,
    bias, tuning), then the other half mirrored. The two tank nets end up far apart with AC-quiet
    tracks between them: measured, adjacent tank/source tracks at minimum space lowered f by ~20 %.
    The inductor's port nets go on top (LA, LC, LB: the centre tap between the two tank nets), right
    under the ports, so no free gap is needed below the spiral's ports (the router checks it)."""
    nets_all = list(dict.fromkeys(n for d in block.devices for k, n in d.nets.items() if k != "B"))
    if not pair:
        return list(block.pins) + sorted(set(nets_all) - set(block.pins))

    def reach(start: list[str]) -> set[str]:
        out = set(start)
        for d in block.devices:
            nets = {n for k, n in d.nets.items() if k != "B"}
            if nets & set(start):
                out |= nets
        return out
    a, b = pair
    sa, sb = [a.nets[k] for k in "GSD"], [b.nets[k] for k in "GSD"]
    ra, rb = reach(sa), reach(sb)
    side_a = sa + sorted(ra - rb - set(sa))
    side_b = sb + sorted(rb - ra - set(sb))
    quiet = [n for n in block.pins if n not in side_a + side_b] + \
        sorted(set(nets_all) - set(side_a) - set(side_b) - set(block.pins))
    inds = block.of_kind("inductor3") + block.of_kind("inductor2")
    top = [inds[0].nets[k] for k in ("LA", "LC", "LB") if k in inds[0].nets] if inds else []
    rest = [n for n in side_a + quiet + side_b[::-1] if n not in top]
    return rest + top


def _nmos_total(d: Device) -> tuple[float, int]:
    """Draw m copies as one finger array: total width w*m, ng*m fingers (same devices)."""
    m = int(round(d.params.get("m", 1)))
    ng = int(round(d.params.get("ng", 1)))
    return d.params["w"] * UM * m, ng * m


def build(block: Block, opt: Options = Options()) -> VcoLayout:
    cv = g.Canvas(block.name)
    g.set_vertical_width(opt.vertical_width)
    sub = "VSS"
    placed: list[g.Placed] = []
    gap = opt.device_gap
    # ---- MOS group inside the ring
    ring_in_x0 = 0.0
    x = ring_in_x0 + opt.ring_clearance
    y = opt.ring_clearance
    pair = core_pair(block)
    pair_devs = pair
    mos_devs = block.of_kind("nmos")
    for d in mos_devs:
        if d.nets["B"] not in SUBSTRATE:
            raise ValueError(f"{d.name}: bulk on {d.nets['B']}; the layout ties the substrate to {sub}")
    core_names = []
    if pair and _nmos_total(pair[0])[1] % 2:
        print(f"warning: core pair {pair[0].name}/{pair[1].name} has an odd finger count: "
              "drawn side by side, not common-centroid")
        pair = None
    if pair:
        a, b = pair
        w, ng = _nmos_total(a)
        halves = g.nmos_pair_common_centroid(cv, x, y, w, a.params["l"] * UM, ng, opt.dummies,
                                             a.nets, b.nets, (a.name, b.name), sub)
        placed += halves
        core_names = [a.name, b.name]
        x = halves[-1].bbox.right + gap
    for d in mos_devs:
        if pair and d in pair:
            continue
        w, ng = _nmos_total(d)
        p = g.mos(cv, d.name, x, y, w, d.params["l"] * UM, ng, d.nets)
        placed.append(p)
        x = p.bbox.right + gap
    mos_placed = [p for p in placed if p.core]
    inner = db.DBox(ring_in_x0, 0.0, x - gap + opt.ring_clearance,
                    max(p.bbox.top for p in mos_placed) + opt.ring_clearance)
    ring = None
    if opt.fault != "no_guard_ring":
        ring = g.guard_ring(cv, inner, opt.ring_width, sub)
    ring_box = inner.enlarged(opt.ring_width, opt.ring_width)
    # ---- resistors left of the ring
    x = ring_box.left - gap
    for d in reversed(block.of_kind("rppd")):
        if d.nets["B"] not in SUBSTRATE:
            raise ValueError(f"{d.name}: body on {d.nets['B']}; the layout ties the substrate to {sub}")
        if int(round(d.params.get("b", 0))):
            # measured: PCell l=10u b=1 extracts as l=11u b=1, so LVS fails on l; draw straight
            raise ValueError(f"{d.name}: rppd with bends (b>0) is not supported; use b=0")
        size = (d.params["w"] * UM, d.params["l"] * UM, 0)
        for k in range(int(round(d.params.get("m", 1)))):      # m copies in parallel
            probe = g.Canvas("probe")
            width = g.rppd(probe, d.name, 0, 0, *size, d.nets).bbox.width()
            p = g.rppd(cv, f"{d.name}.{k}", snap(x - width), ring_box.bottom, *size, d.nets)
            placed.append(p)
            x = p.bbox.left - gap
    # ---- gap for the inductor ports, then capacitors
    ind = (block.of_kind("inductor3") + block.of_kind("inductor2"))[0]
    # gap under the inductor ports: their span (read from the PCell) plus two free columns each side,
    # so the port verticals never meet device verticals
    probe = g.Canvas("probe")
    ind_args = (ind.params["w"] * UM, ind.params["s"] * UM, ind.params["d"] * UM, int(round(ind.params["nr_r"])),
                ind.nets)
    port_x = [pn.pad.center().x for pn in g.inductor(probe, ind.name, 0.0, 0.0, *ind_args,
                                                      centre_tap=ind.kind == "inductor3").pins]
    # no gap is kept under the ports: their nets' tracks are the topmost (track_order), so the port
    # verticals never reach down to where device verticals are (the router checks it)
    x = ring_box.right + gap
    for d in block.of_kind("cmim"):
        for k in range(int(round(d.params.get("m", 1)))):      # m copies in parallel
            p = g.cmim(cv, f"{d.name}.{k}", x, ring_box.bottom, d.params["w"] * UM,
                       d.params["l"] * UM, d.nets)
            placed.append(p)
            x = p.bbox.right + gap
    # ---- channel
    pins = [pin for p in placed for pin in p.pins] + (ring.pins if ring else [])
    y_ch = snap(max(p.bbox.top for p in placed + ([ring] if ring else [])) + 2.0)
    order = track_order(block, pair_devs)
    ind_nets = {n for k, n in ind.nets.items() if k != "B"}
    n_tracks = len({p.net for p in pins} | ind_nets)
    pitch = opt.track_width + g.track_space(opt.track_width, opt.track_space)
    y_ind = snap(y_ch + n_tracks * (pitch + 0.1) + 3.0)
    row = [p.bbox for p in placed] + ([ring.bbox] if ring else [])
    row_mid = (min(b.left for b in row) + max(b.right for b in row)) / 2
    xc_ind = snap(row_mid - (max(port_x) + min(port_x)) / 2)
    ind_p = g.inductor(cv, ind.name, xc_ind, y_ind, *ind_args, centre_tap=ind.kind == "inductor3")
    placed.append(ind_p)
    pins += ind_p.pins
    tracks = g.route_tracks(cv, pins, y_ch, opt.track_width, order, opt.track_space)
    for net in block.pins:
        if net not in tracks:
            raise ValueError(f"block pin {net} connects to no device")
        t = tracks[net]
        cv.label("m2", net, t.left + 0.5, t.center().y, t)
    lay = VcoLayout(cv, block, placed, ring, tracks, core_names)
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
        # a metal1 sliver at half the minimum space beside the first core device's gate bar
        core = next(p for p in lay.placed if p.core and p.kind == "nmos")
        y = core.bbox.bottom
        m1 = [s.dbbox() for s in cv.top.shapes(cv.li("m1")).each()
              if core.bbox.contains(s.dbbox().center()) and s.dbbox().bottom < y + 1.0]
        bar = min(m1, key=lambda b: b.bottom)
        sp = snap(rule("M1_b") / 2)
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
