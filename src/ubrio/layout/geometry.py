"""Device and routing generators on top of the kit PCells.

Every function takes the sizes it draws (um) and returns a `Placed` record: its bounding box and
its pins, each pin an M3 landing pad that the track router connects to. Spacings, widths and
enclosures come from `kit.rule(...)` (the kit DRC deck's rule table).

Conventions: x/y in um, origin of each generator = lower-left of its active/plate area.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ubrio.layout import kit
from ubrio.layout.kit import rule, snap

L = {  # the kit deck's layer names used here
    "activ": "activ_drw", "poly": "gatpoly_drw", "cont": "cont_drw", "psd": "psd_drw",
    "m1": "metal1_drw", "m2": "metal2_drw", "m3": "metal3_drw", "tm1": "topmetal1_drw",
    "tm2": "topmetal2_drw", "m5": "metal5_drw",
}
STACK = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m5": "Metal5", "tm1": "TopMetal1",
         "tm2": "TopMetal2"}


@dataclass
class Pin:
    net: str
    pad: db.DBox          # M3 landing pad
    up: bool = True       # vertical leaves the pad upwards (devices) or downwards (inductor)


@dataclass
class Placed:
    name: str
    kind: str
    bbox: db.DBox
    pins: list[Pin] = field(default_factory=list)
    core: bool = False    # MOS devices: must sit inside the guard ring
    active: db.DBox | None = None   # MOS: active area (absolute)
    gates: list[db.DBox] = field(default_factory=list)  # MOS: gate poly over active (absolute)


def column_pitch() -> float:
    """Pitch of M3 landing columns: vertical width + wide-metal space, on grid."""
    return snap(vertical_width() + 2 * rule("Mn_e"))


_VERTICAL_W: list[float | None] = [None]


def set_vertical_width(w_um: float | None) -> None:
    """Width of every M3 vertical, landing pad and via array (None = the minimum below). Wider
    verticals lower the series R of device terminals (the tank and source nets carry RF current)."""
    _VERTICAL_W[0] = w_um


def vertical_width() -> float:
    # at least one Via2 with its M3 enclosure on both sides, rounded up
    base = snap(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1")) + 0.1)
    return max(base, snap(_VERTICAL_W[0])) if _VERTICAL_W[0] else base


def via_count(span: float) -> int:
    """Vias (Via2 size and array space from the kit rules) that fit across `span` um with enclosure."""
    return max(1, int((span - 2 * rule("Vn_c1") - 0.02 + rule("Vn_b1")) // (rule("Vn_a") + rule("Vn_b1"))))


class Canvas:
    """A layout with one top cell; shapes are added flat, kit PCells as instances."""

    def __init__(self, top: str = "vco"):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)
        self._stacks: dict[tuple, db.Cell] = {}

    def li(self, key: str) -> int:
        name = L.get(key, key)
        return self.ly.layer(*kit.layers()[name])

    def box(self, key: str, b: db.DBox) -> None:
        self.top.shapes(self.li(key)).insert(b)

    def inst(self, cell: db.Cell, x: float, y: float) -> db.Instance:
        return self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def stack(self, bottom: str, top: str, x: float, y: float, cols: int = 1, rows: int = 1) -> db.DBox:
        """Kit via_stack PCell centred at (x, y); returns its footprint."""
        key = (bottom, top, cols, rows)
        if key not in self._stacks:
            p = {"b_layer": STACK[bottom], "t_layer": STACK[top], "vn_columns": cols,
                 "vn_rows": rows, "vt1_columns": max(1, cols // 2), "vt1_rows": max(1, rows // 2)}
            self._stacks[key] = kit.pcell(self.ly, "via_stack", p)
        self.inst(self._stacks[key], x, y)
        return self._stacks[key].dbbox().moved(db.DVector(x, y))

    def label(self, key: str, text: str, x: float, y: float, pin_box: db.DBox | None = None) -> None:
        """Net label on the metal's text layer (x/25, read by the LVS deck and Magic)."""
        name = L.get(key, key)
        self.top.shapes(self.ly.layer(*kit.text_layer(name))).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))
        if pin_box is not None:
            self.top.shapes(self.ly.layer(*kit.pin_layer(name))).insert(pin_box)

    def shapes_of(self, cell: db.Cell, key: str) -> list[db.DBox]:
        li = self.li(key)
        return sorted((s.dbbox() for s in cell.shapes(li).each()), key=lambda b: (b.left, b.bottom))


def m3_pad(cv: Canvas, x: float, y: float) -> db.DBox:
    w = vertical_width()
    pad = db.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    cv.box("m3", pad)
    return pad


def land_m2(cv: Canvas, x: float, y: float, m2_pad: bool = True) -> db.DBox:
    """Via2 row from an M2 shape at (x, y) up to an M3 landing pad (one row: M2 bars are thin)."""
    cv.stack("m2", "m3", x, y, via_count(vertical_width()), 1)
    if m2_pad:  # flat pad (short resistors have their contacts close) meeting the M2 area rule Mn.d
        w = vertical_width()
        h = snap(max(rule("Vn_a") + 2 * rule("Vn_c1"), rule("Mn_d") / w) + 0.01)
        cv.box("m2", db.DBox(x - w / 2, snap(y - h / 2), x + w / 2, snap(y + h / 2)))
    return m3_pad(cv, x, y)


# ----------------------------------------------------------------------------------------- MOS
def mos(cv: Canvas, name: str, x: float, y: float, w: float, l: float, ng: int,
        nets: dict[str, str]) -> Placed:
    """Kit nmos PCell (total width w, ng fingers) with its fingers strapped.

    Gate: poly bar below the active with a contact row (M1, M2). Sources (even M1 strips) and
    drains (odd strips) strapped by two M2 bars across the active. Each of G/S/D gets its own M3
    landing column; the bars are stretched so the three columns fit.
    """
    wf = w / ng
    bar = snap(max(rule("Mn_a"), rule("V1_a") + 2 * rule("V1_c1")))       # M2 bar height
    if wf < 2 * bar + rule("Mn_b") + 2 * 0.05:
        raise ValueError(f"{name}: finger width {wf:.3g} um too small for two M2 straps: use fewer fingers")
    cell = kit.pcell(cv.ly, "nmos", {"w": kit.um(w), "l": kit.um(l), "ng": str(ng)})
    # gate bar below the active: clear of the S/D strips by the M1 space
    gb_h = snap(rule("Cnt_a") + 2 * rule("Cnt_d"))
    gb_top = -snap(max(rule("M1_b"), rule("Cnt_e") - rule("Cnt_d"), rule("Gat_d")) + 0.02)
    gb_bot = gb_top - gb_h
    dy = -gb_bot + 0.0                                       # lift so the gate bar starts at y
    act = max(cv.shapes_of(cell, "activ"), key=lambda b: b.area())
    # the strap bars span max(active, 3 columns): centre the active in that span so the bars
    # start at x and never reach the neighbour on the left
    ox, oy = snap(x - act.left + max(0.0, 3 * column_pitch() - act.width()) / 2), y + dy
    cv.inst(cell, ox, oy)
    strips = [b for b in cv.shapes_of(cell, "m1") if b.height() > 0.5 * wf]
    gates = [b for b in cv.shapes_of(cell, "poly") if b.height() > wf]
    if len(strips) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{name}: unexpected nmos PCell geometry ({len(strips)} strips, {len(gates)} gates)")
    pitch = column_pitch()
    width = max(act.width(), 3 * pitch)
    x0 = ox + act.left - (width - act.width()) / 2
    # gate bar (poly + contacts + M1 + via1 + M2)
    gx0 = ox + min(gates[0].left, (gates[0].left + gates[-1].right) / 2 - gb_h / 2)
    gx1 = ox + max(gates[-1].right, (gates[0].left + gates[-1].right) / 2 + gb_h / 2)
    for g in gates:
        cv.box("poly", db.DBox(ox + g.left, oy + gb_bot, ox + g.right, oy + g.bottom))
    cv.box("poly", db.DBox(gx0, oy + gb_bot, gx1, oy + gb_top))
    ca, cb, cd = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_d")
    n = max(1, int((gx1 - gx0 - 2 * cd + cb) // (ca + cb)))
    span = n * ca + (n - 1) * cb
    cx = (gx0 + gx1 - span) / 2
    for i in range(n):
        c0 = snap(cx + i * (ca + cb))
        cv.box("cont", db.DBox(c0, oy + gb_bot + cd, c0 + ca, oy + gb_bot + cd + ca))
    m1g = db.DBox(gx0, oy + gb_bot, gx1, oy + gb_top)
    cv.box("m1", m1g)
    # via1 row on the gate bar, M2 gate bar across the block
    va, vb = rule("V1_a"), rule("V1_b")
    nv = max(1, int((gx1 - gx0 - 2 * rule("V1_c1") + vb) // (va + vb)))
    vx = (gx0 + gx1 - (nv * va + (nv - 1) * vb)) / 2
    ymid = oy + (gb_bot + gb_top) / 2
    for i in range(nv):
        v0 = snap(vx + i * (va + vb))
        cv.box("via1_drw", db.DBox(v0, ymid - va / 2, v0 + va, ymid + va / 2))
    cv.box("m2", db.DBox(x0, oy + gb_bot, x0 + width, oy + gb_top))
    # S/D straps: M1 pads on strips + via1, M2 bars
    ys, yd = oy + bar / 2 + 0.05, oy + wf - bar / 2 - 0.05
    pw = snap(va + 2 * rule("V1_c"))
    for i, s in enumerate(strips):
        yc = ys if i % 2 == 0 else yd
        xc = ox + s.center().x
        cv.box("m1", db.DBox(xc - pw / 2, yc - bar / 2, xc + pw / 2, yc + bar / 2))
        cv.box("via1_drw", db.DBox(xc - va / 2, yc - va / 2, xc + va / 2, yc + va / 2))
    for yc in (ys, yd):
        cv.box("m2", db.DBox(x0, yc - bar / 2, x0 + width, yc + bar / 2))
    cols = [x0 + pitch * (i + 0.5) + (width - 3 * pitch) / 2 for i in range(3)]
    pins = [Pin(nets["G"], land_m2(cv, snap(cols[0]), ymid, False)),
            Pin(nets["S"], land_m2(cv, snap(cols[1]), ys, False)),
            Pin(nets["D"], land_m2(cv, snap(cols[2]), yd, False))]
    bb = db.DBox(x0, y, x0 + width, oy + max(act.top, wf) + 0.2)
    mv = db.DVector(ox, oy)
    return Placed(name, "nmos", bb, pins, core=True, active=act.moved(mv),
                  gates=[gt.moved(mv) for gt in gates])


def nmos_pair_common_centroid(cv: Canvas, x: float, y: float, w: float, l: float, nf: int,
                              dummies: int, nets_a: dict[str, str], nets_b: dict[str, str],
                              names=("A", "B"), dummy_net: str = "VSS") -> list[Placed]:
    """Differential pair as A B B A halves (each w/2, nf/2 fingers): common centroid along x.

    `dummies` dummy poly stripes (gate length l, at the finger pitch) flank the outer fingers so
    every real finger sees the same poly neighbourhood. They lie on field oxide, not on Activ,
    so they are not transistors: the schematic needs no dummy devices for LVS."""
    if nf % 2:
        raise ValueError(f"common-centroid split needs an even finger count, got nf={nf}")
    gap = snap(rule("Act_b") + 2 * column_pitch())
    out: list[Placed] = []
    half = {"A": (nets_a, names[0]), "B": (nets_b, names[1])}
    pitch_g = None
    cx = x + snap(dummies * (l + 0.5)) + 0.5
    for k, tag in enumerate("ABBA"):
        nets, nm = half[tag]
        p = mos(cv, f"{nm}.{k}", cx, y, w / 2, l, nf // 2, nets)
        out.append(p)
        cx = p.bbox.right + gap
        if len(p.gates) > 1:
            pitch_g = p.gates[1].left - p.gates[0].left
    pitch_g = snap(pitch_g or (l + 2 * rule("Gat_b")))
    for end, sign in ((out[0], -1), (out[-1], +1)):
        a, gt = end.active, end.gates[0]
        edge = a.left - rule("Gat_d") if sign < 0 else a.right + rule("Gat_d")
        stripes = []
        for k in range(dummies):
            x_in = edge + sign * k * pitch_g
            x_out = x_in + sign * l
            sb = db.DBox(snap(min(x_in, x_out)), gt.bottom, snap(max(x_in, x_out)), gt.top)
            cv.box("poly", sb)
            stripes.append(sb)
        if stripes:
            bb = stripes[0]
            for sb in stripes[1:]:
                bb = bb + sb
            out.append(Placed(f"dummy_{'left' if sign < 0 else 'right'}", "dummy",
                              db.DBox(bb.left, end.bbox.bottom, bb.right, end.bbox.top), core=True))
    return out


# -------------------------------------------------------------------------------- guard ring
def guard_ring(cv: Canvas, inner: db.DBox, width: float, net: str = "VSS") -> Placed:
    """Closed ptap ring (Activ + pSD + contacts + M1) around `inner` (its hole)."""
    if width < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise ValueError(f"ring width {width} um below one contact plus Activ enclosure")
    outer = inner.enlarged(width, width)
    ring = db.DPolygon(outer)
    ring.insert_hole([db.DPoint(inner.left, inner.bottom), db.DPoint(inner.left, inner.top),
                      db.DPoint(inner.right, inner.top), db.DPoint(inner.right, inner.bottom)])
    for key in ("activ", "m1"):
        cv.top.shapes(cv.li(key)).insert(ring)
    e = rule("pSD_c")
    psd = db.DPolygon(outer.enlarged(e, e))
    psd.insert_hole([db.DPoint(p.x, p.y) for p in db.DPolygon(inner.enlarged(-e, -e)).each_point_hull()])
    cv.top.shapes(cv.li("psd")).insert(psd)
    ca, cb, cc = rule("Cnt_a"), rule("Cnt_b1"), rule("Cnt_c")
    rows = max(1, int((width - 2 * cc + cb) // (ca + cb)))
    for side in ("b", "t", "l", "r"):
        for r in range(rows):
            off = (width - rows * ca - (rows - 1) * cb) / 2 + r * (ca + cb)
            if side in "bt":
                y0 = outer.bottom + off if side == "b" else inner.top + off
                n = int((outer.width() - 2 * cc + cb) // (ca + cb))
                x0 = outer.left + (outer.width() - n * ca - (n - 1) * cb) / 2
                for i in range(n):
                    xc = snap(x0 + i * (ca + cb))
                    cv.box("cont", db.DBox(xc, snap(y0), xc + ca, snap(y0) + ca))
            else:
                x0 = outer.left + off if side == "l" else inner.right + off
                # skip the corners, already covered by the horizontal rows
                n = int((inner.height() - 2 * cb + cb) // (ca + cb))
                y0 = inner.bottom + (inner.height() - n * ca - (n - 1) * cb) / 2
                for i in range(n):
                    yc = snap(y0 + i * (ca + cb))
                    cv.box("cont", db.DBox(snap(x0), yc, snap(x0) + ca, yc + ca))
    # VSS landings on the top edge, at both ends
    pins = []
    ym = inner.top + width / 2
    # over the ring's top corners: outside every device column
    for xc in (inner.left - width / 2, inner.right + width / 2):
        cv.stack("m1", "m2", snap(xc), snap(ym))
        pins.append(Pin(net, land_m2(cv, snap(xc), snap(ym))))
    return Placed("guard_ring", "ring", outer, pins)


# ------------------------------------------------------------------------------- passives
def cmim(cv: Canvas, name: str, x: float, y: float, w: float, l: float,
         nets: dict[str, str]) -> Placed:
    """Kit cmim PCell; bottom plate (M5) tab on the left, top plate (TM1) tab on the right,
    each brought down to an M3 landing pad by a kit via stack."""
    cell = kit.pcell(cv.ly, "cmim", {"w": kit.um(w), "l": kit.um(l)})
    bb = cell.dbbox()                                      # M5 plate, around the MIM
    ox = x - bb.left + 2.5
    cv.inst(cell, ox, y - bb.bottom)
    plate = bb.moved(db.DVector(ox, y - bb.bottom))
    top = cv.shapes_of(cell, "tm1")[0].moved(db.DVector(ox, y - bb.bottom))
    yc = snap(top.bottom + rule("TM1_a") / 2)   # TM1 tab flush with the plate edge: no notch
    # bottom plate: M5 tab to a M3-M5 stack left of the plate
    sl = cv.stack("m3", "m5", snap(plate.left - 1.2), yc, 2, 2)
    cv.box("m5", db.DBox(sl.left, sl.bottom, plate.left + 0.5, sl.top))
    pad_m = m3_pad(cv, snap(plate.left - 1.2), yc)
    # top plate: TM1 tab to a M3-TM1 stack right of the plate, M5 pad clear of the plate
    xs = snap(plate.right + rule("Mn_b") + 1.2)
    sr = cv.stack("m3", "tm1", xs, yc, 2, 2)
    cv.box("tm1", db.DBox(top.right - 1.0, sr.bottom, sr.right, sr.top))
    pad_p = m3_pad(cv, xs, yc)
    box = db.DBox(x, y, sr.right + 0.5, plate.top)
    return Placed(name, "cmim", box, [Pin(nets["M"], pad_m), Pin(nets["P"], pad_p)])


def rppd(cv: Canvas, name: str, x: float, y: float, w: float, l: float, b: int,
         nets: dict[str, str]) -> Placed:
    """Kit rppd PCell, vertical; bottom contact jogs on M2 to a column left of the body,
    top contact lands in place, so the two M3 verticals never meet."""
    cell = kit.pcell(cv.ly, "rppd", {"w": kit.um(w), "l": kit.um(l), "b": str(int(b))})
    bb = cell.dbbox()
    pitch = column_pitch()
    ox, oy = snap(x + 1.5 * pitch - bb.left), y - bb.bottom
    cv.inst(cell, ox, oy)
    pads = [b.moved(db.DVector(ox, oy)) for b in cv.shapes_of(cell, "m1")]
    pads.sort(key=lambda b: b.bottom)
    bot, top = pads[0], pads[-1]
    xb = snap(top.center().x - pitch)        # one column left of the top pin: verticals never meet
    cv.stack("m1", "m2", snap(bot.center().x), snap(bot.center().y))
    h = vertical_width()
    cv.box("m2", db.DBox(xb - h / 2, bot.center().y - 0.15, bot.center().x + 0.145, bot.center().y + 0.15))
    pin_b = land_m2(cv, xb, snap(bot.center().y))
    cv.stack("m1", "m2", snap(top.center().x), snap(top.center().y))
    pin_t = land_m2(cv, snap(top.center().x), snap(top.center().y))
    box = db.DBox(x, y, ox + bb.right + 0.3, oy + bb.top)
    return Placed(name, "rppd", box, [Pin(nets["P"], pin_b), Pin(nets["M"], pin_t)])


def inductor(cv: Canvas, name: str, xc: float, y: float, w: float, s: float, d: float,
             nr_r: int, nets: dict[str, str], centre_tap: bool = True, ext: float = 6.0) -> Placed:
    """Kit inductor3 (or inductor2) PCell, centred at xc with its port edge at y.

    Ports are extended `ext` um outward on their own metal (TM1 for LA/LB, TM2 for LC) and
    brought down to M3 by kit via stacks, outside the inductor's keep-out (IND) area."""
    pc = "inductor3" if centre_tap else "inductor2"
    for par, val in (("Smin", s), ("Wmin", w)):
        lim = float(kit.pcell_default(pc, par).rstrip("u"))
        if val < lim - 1e-6:
            # measured: inductor3 w=10u s=2u d=180u nr_r=4 gives 18 TM2.b markers on the 45-degree
            # segments (snapping), s=2.1u none. Drawn as the schematic says; DRC reports it.
            print(f"warning: {name}: {par[0].lower()}={val:g}u is below the kit PCell's {par}="
                  f"{lim:g}u: expect TM2.b markers on the spiral (fix the schematic)")
    cell = kit.pcell(cv.ly, pc, {"w": kit.um(w), "s": kit.um(s), "d": kit.um(d), "nr_r": int(nr_r)})
    ind = max(cv.shapes_of(cell, "ind_drw"), key=lambda b: b.area())
    oy = y + ext - ind.bottom
    cv.inst(cell, xc, oy)
    pins = []
    texts = [t for t in cell.shapes(cv.ly.layer(*kit.text_layer("ind_drw"))).each()]
    for t in texts:
        port = t.dtext.string.upper()
        px, py = t.dtext.x, t.dtext.y
        for key, stack_top in (("tm1", "tm1"), ("tm2", "tm2")):
            pinb = [b for b in _pin_boxes(cv, cell, key) if b.contains(db.DPoint(px, py))]
            if not pinb:
                continue
            b = pinb[0].moved(db.DVector(xc, oy))
            ys = snap(b.bottom - ext + 1.0)
            cv.box(key, db.DBox(b.left, ys - 1.0, b.right, b.top))
            nv = max(2, via_count(vertical_width()))
            cv.stack("m3", stack_top, snap(b.center().x), ys, nv, nv)
            pins.append(Pin(nets[port], m3_pad(cv, snap(b.center().x), ys), up=False))
    if len(pins) != (3 if centre_tap else 2):
        raise RuntimeError(f"{name}: found ports {[p.net for p in pins]} on the {pc} PCell")
    box = cell.dbbox().moved(db.DVector(xc, oy)) + db.DBox(xc - 1, y, xc + 1, y + 1)
    return Placed(name, pc, box, pins)


def _pin_boxes(cv: Canvas, cell: db.Cell, key: str) -> list[db.DBox]:
    li = cv.ly.layer(*kit.pin_layer(L[key]))
    return [s.dbbox() for s in cell.shapes(li).each()]


# ---------------------------------------------------------------------------------- router
def track_space(track_w: float, wanted: float = 0.0) -> float:
    """Space between channel tracks: the kit minimum for the width, or more (less coupling C)."""
    sp = rule("Mn_f") if track_w > rule("Mn_f_w") else rule("Mn_e") if track_w > rule("Mn_e_w") else rule("Mn_b")
    return snap(max(sp, wanted))


def route_tracks(cv: Canvas, pins: list[Pin], y0: float, track_w: float,
                 order: list[str] | None = None, space: float = 0.0) -> dict[str, db.DBox]:
    """One horizontal M2 track per net above y0; every pin reaches its net's track by a
    straight M3 vertical and a via2. Returns net -> track box."""
    nets = list(order or sorted({p.net for p in pins}))
    nets += sorted({p.net for p in pins} - set(nets))
    sp = track_space(track_w, space)
    pitch = snap(track_w + sp)
    wv = vertical_width()
    tracks: dict[str, db.DBox] = {}
    # verticals of different nets must not touch (they share M3): check before drawing
    yc_of = {net: snap(y0 + i * pitch + track_w / 2) for i, net in enumerate(nets)}
    vert = [(p.net, db.DBox(p.pad.center().x - wv / 2, min(p.pad.bottom, yc_of[p.net] - wv / 2),
                            p.pad.center().x + wv / 2, max(p.pad.top, yc_of[p.net] + wv / 2))) for p in pins]
    m3_space = rule("Mn_b")
    for i, (na, a) in enumerate(vert):
        for nb, b in vert[i + 1:]:
            if na != nb and a.enlarged(m3_space - 0.001, m3_space - 0.001).overlaps(b):
                raise ValueError(f"router: M3 verticals of {na} and {nb} collide near x={a.center().x:.2f} um "
                                 f"(y {a.bottom:.1f}..{a.top:.1f} / {b.bottom:.1f}..{b.top:.1f})")
    for i, net in enumerate(nets):
        xs = [p.pad.center().x for p in pins if p.net == net]
        if not xs:
            continue
        yb = snap(y0 + i * pitch)
        t = db.DBox(min(xs) - wv, yb, max(max(xs) + wv, min(xs) + 4 * wv), yb + track_w)
        cv.box("m2", t)
        tracks[net] = t
        yc = snap(yb + track_w / 2)
        for p in pins:
            if p.net != net:
                continue
            xc = p.pad.center().x
            cv.box("m3", db.DBox(xc - wv / 2, min(p.pad.bottom, yc - wv / 2), xc + wv / 2,
                                 max(p.pad.top, yc + wv / 2)))
            cv.stack("m2", "m3", xc, yc, via_count(wv), via_count(track_w))
    return tracks
