"""Device and routing generators on top of the kit PCells.

Every function takes the sizes it draws (um) and returns a `Placed` record: its bounding box and
its pins, each pin an M3 landing pad that the track router connects to. Spacings, widths and
enclosures come from `kit.rule(...)` (the kit DRC deck's rule table).

Conventions: x/y in um, origin of each generator = lower-left of its active/plate area.
"""
from __future__ import annotations

from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as db

from ubrio.layout import kit
from ubrio.layout.kit import rule, snap

L = {  # the kit deck's layer names used here
    "activ": "activ_drw", "poly": "gatpoly_drw", "cont": "cont_drw", "psd": "psd_drw",
    "m1": "metal1_drw", "m2": "metal2_drw", "m3": "metal3_drw", "m4": "metal4_drw", "tm1": "topmetal1_drw",
    "tm2": "topmetal2_drw", "m5": "metal5_drw",
}
STACK = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m5": "Metal5", "tm1": "TopMetal1",
         "tm2": "TopMetal2"}


@dataclass
class Pin:
    net: str
    pad: db.DBox          # M3 landing pad
    up: bool = True       # vertical leaves the pad upwards (devices) or downwards (inductor)
    width: float | None = None   # this pin's M3 vertical width (None: the router's width for its net)


@dataclass
class Placed:
    name: str
    kind: str
    bbox: db.DBox
    pins: list[Pin] = field(default_factory=list)
    core: bool = False    # MOS devices: must sit inside the guard ring
    active: db.DBox | None = None   # MOS: active area (absolute)
    gates: list[db.DBox] = field(default_factory=list)  # MOS: gate poly over active (absolute)
    boxes: dict[str, db.DBox] = field(default_factory=dict)  # named shapes (absolute), e.g. S_bar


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


def land_m2(cv: Canvas, x: float, y: float, m2_pad: bool = True, rows: int = 1) -> db.DBox:
    """Via2 array from an M2 shape at (x, y) up to an M3 landing pad (one row on thin M2 bars)."""
    cv.stack("m2", "m3", x, y, via_count(vertical_width()), rows)
    if m2_pad:  # flat pad (short resistors have their contacts close) meeting the M2 area rule Mn.d
        w = vertical_width()
        h = snap(max(rule("Vn_a") + 2 * rule("Vn_c1"), rule("Mn_d") / w) + 0.01)
        cv.box("m2", db.DBox(x - w / 2, snap(y - h / 2), x + w / 2, snap(y + h / 2)))
    return m3_pad(cv, x, y)


# ----------------------------------------------------------------------------------------- MOS
def mos(cv: Canvas, name: str, x: float, y: float, w: float, l: float, ng: int,
        nets: dict[str, str], bar: float | None = None, gate_strap: str = "full",
        gate_pad: float | None = None) -> Placed:
    """Kit nmos PCell (total width w, ng fingers) with its fingers strapped.

    Gate: poly bar below the active with a contact row (M1, M2). Sources (even M1 strips) and
    drains (odd strips) strapped by two M2 bars across the active. Each of G/S/D gets its own M3
    landing column; the bars are stretched so the three columns fit. `bar`: S/D strap height (um;
    default the minimum for one via): taller bars carry a column of vias per strip and a via2
    array at the landing (lower R for the tail and mirror sources). gate_strap="pad": the gate's
    Metal2 is only the landing pad at the gate column, not a bar along the block (less gate C,
    none of it beside the source strap; the M1 bar over the contact row joins the fingers);
    `gate_pad`: that landing's size (um, M2 and M3; default the vertical width).
    """
    wf = w / ng
    bar = snap(max(rule("Mn_a"), rule("V1_a") + 2 * rule("V1_c1"), bar or 0.0))       # M2 bar height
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
    ymid = oy + (gb_bot + gb_top) / 2
    pitch = column_pitch()
    width = max(act.width(), 3 * pitch)
    x0 = ox + act.left - (width - act.width()) / 2
    col0 = snap(x0 + pitch * 0.5 + (width - 3 * pitch) / 2)
    if gate_strap == "pad":
        vw = gate_pad or vertical_width()
        m2g = db.DBox(snap(col0 - vw / 2), oy + gb_bot, snap(col0 + vw / 2), oy + gb_top)
        if m2g.left < gx0 or m2g.right > gx1:      # the M1 bar reaches under the landing
            m1g = m1g + m2g
            cv.box("m1", m1g)
        lo, hi = max(m2g.left, gx0), min(m2g.right, gx1)
    else:
        m2g = db.DBox(x0, oy + gb_bot, x0 + width, oy + gb_top)
        lo, hi = gx0, gx1
    nv = max(1, int((hi - lo - 2 * rule("V1_c1") + vb) // (va + vb)))
    vx = (lo + hi - (nv * va + (nv - 1) * vb)) / 2
    for i in range(nv):
        v0 = snap(vx + i * (va + vb))
        cv.box("via1_drw", db.DBox(v0, ymid - va / 2, v0 + va, ymid + va / 2))
    cv.box("m2", m2g)
    # S/D straps: M1 pads on strips + via1, M2 bars
    ys, yd = oy + bar / 2 + 0.05, oy + wf - bar / 2 - 0.05
    pw = snap(va + 2 * rule("V1_c"))
    nvb = max(1, int((bar - 2 * rule("V1_c1") + vb) // (va + vb)))     # vias per strip
    for i, s in enumerate(strips):
        yc = ys if i % 2 == 0 else yd
        xc = ox + s.center().x
        cv.box("m1", db.DBox(xc - pw / 2, yc - bar / 2, xc + pw / 2, yc + bar / 2))
        for k in range(nvb):
            v0 = snap(yc - (nvb * va + (nvb - 1) * vb) / 2 + k * (va + vb))
            cv.box("via1_drw", db.DBox(xc - va / 2, v0, xc + va / 2, v0 + va))
    bars = {}
    for key, yc in (("S_bar", ys), ("D_bar", yd)):
        bars[key] = db.DBox(x0, yc - bar / 2, x0 + width, yc + bar / 2)
        cv.box("m2", bars[key])
    cols = [x0 + pitch * (i + 0.5) + (width - 3 * pitch) / 2 for i in range(3)]
    rows = max(1, via_count(bar + 2 * rule("Vn_c1") - 0.05)) if bar > 0.5 else 1
    if gate_strap == "pad" and gate_pad:
        via_array(cv, 1, m2g)
        gpin = sq(snap(cols[0]), ymid, gate_pad)
        cv.box("m3", gpin)
    else:
        gpin = land_m2(cv, snap(cols[0]), ymid, False)
    pins = [Pin(nets["G"], gpin),
            Pin(nets["S"], land_m2(cv, snap(cols[1]), ys, False, rows)),
            Pin(nets["D"], land_m2(cv, snap(cols[2]), yd, False, rows))]
    bb = db.DBox(x0, y, x0 + width, oy + max(act.top, wf) + 0.2)
    mv = db.DVector(ox, oy)
    bars["G_bar"] = m2g
    bars["G_m1"] = m1g
    return Placed(name, "nmos", bb, pins, core=True, active=act.moved(mv),
                  gates=[gt.moved(mv) for gt in gates], boxes=bars)


# -------------------------------------------------------------------------------- guard ring
def guard_ring(cv: Canvas, inner: db.DBox, width: float, net: str = "VSS", pins_at: str = "top") -> Placed:
    """Closed ptap ring (Activ + pSD + contacts + M1) around `inner` (its hole); VSS landings at the
    two corners of the `pins_at` ("top" or "bottom") edge."""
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
    ym = inner.top + width / 2 if pins_at == "top" else inner.bottom - width / 2
    # over the ring's corners: outside every device column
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
    # each head: via1 array along the whole head; M2/M3 landing pads reach 1 um beyond the head
    # (outside the body) for a via2 array: the heads carry the core's DC current (RL, RD)
    vw, ext = vertical_width(), 1.0
    for head in (bot, top):
        cv.box("m2", head)
        via_array(cv, 0, head)
    bx1 = snap(xb + vw / 2)
    pad_b = db.DBox(snap(min(bot.left, xb - vw / 2)), snap(bot.bottom - ext), bx1, bot.top)
    cv.box("m2", db.DBox(pad_b.left, bot.bottom, bot.right, bot.top))      # jog to the bottom pin's column
    tower(cv, "m2", "m3", pad_b)
    pin_b = pad_b
    tx0 = snap(max(top.left, bx1 + rule("Mn_b") + 0.04))
    pad_t = db.DBox(tx0, top.bottom, snap(max(top.right, tx0 + vw)), snap(top.top + ext))
    tower(cv, "m2", "m3", pad_t)
    pin_t = pad_t
    box = db.DBox(x, min(y, pad_b.bottom), ox + bb.right + 0.3, max(oy + bb.top, pad_t.top))
    return Placed(name, "rppd", box, [Pin(nets["P"], pin_b), Pin(nets["M"], pin_t)])


def _pin_boxes(cv: Canvas, cell: db.Cell, key: str) -> list[db.DBox]:
    li = cv.ly.layer(*kit.pin_layer(L[key]))
    return [s.dbbox() for s in cell.shapes(li).each()]


# ---------------------------------------------------------------------------------- router
def track_space(track_w: float, wanted: float = 0.0) -> float:
    """Space between channel tracks: the kit minimum for the width, or more (less coupling C)."""
    sp = rule("Mn_f") if track_w > rule("Mn_f_w") else rule("Mn_e") if track_w > rule("Mn_e_w") else rule("Mn_b")
    return snap(max(sp, wanted))


def route_tracks(cv: Canvas, pins: list[Pin], y0: float, track_w: float,
                 order: list[str] | None = None, space: float = 0.0,
                 widths: dict[str, float] | None = None,
                 vwidths: dict[str, float] | None = None) -> dict[str, db.DBox]:
    """One horizontal M2 track per net above y0 (width `track_w`, or widths[net]); every pin reaches
    its net's track by a straight M3 vertical (vertical_width(), or vwidths[net]) and a via2 array.
    Returns net -> track box."""
    nets = list(order or sorted({p.net for p in pins}))
    nets += sorted({p.net for p in pins} - set(nets))
    nets = [n for n in nets if any(p.net == n for p in pins)]
    wid = {n: (widths or {}).get(n, track_w) for n in nets}
    wv = vertical_width()
    tracks: dict[str, db.DBox] = {}
    yb_of, y = {}, y0
    for i, net in enumerate(nets):
        if i:
            y += max(track_space(wid[nets[i - 1]], space), track_space(wid[net], space))
        yb_of[net] = snap(y)
        y += wid[net]
    # verticals of different nets must not touch (they share M3): check before drawing
    yc_of = {net: snap(yb_of[net] + wid[net] / 2) for net in nets}
    vwid = {n: (vwidths or {}).get(n, wv) for n in nets}
    def pw(p):
        return p.width or vwid[p.net]
    vert = [(p.net, db.DBox(p.pad.center().x - pw(p) / 2, min(p.pad.bottom, yc_of[p.net] - pw(p) / 2),
                            p.pad.center().x + pw(p) / 2, max(p.pad.top, yc_of[p.net] + pw(p) / 2)))
            for p in pins]
    m3_space = rule("Mn_b")
    for i, (na, a) in enumerate(vert):
        for nb, b in vert[i + 1:]:
            if na != nb and a.enlarged(m3_space - 0.001, m3_space - 0.001).overlaps(b):
                raise ValueError(f"router: M3 verticals of {na} and {nb} collide near x={a.center().x:.2f} um "
                                 f"(y {a.bottom:.1f}..{a.top:.1f} / {b.bottom:.1f}..{b.top:.1f})")
    for net in nets:
        xs = [p.pad.center().x for p in pins if p.net == net]
        yb, tw, wv = yb_of[net], wid[net], vwid[net]
        t = db.DBox(min(xs) - wv / 2, yb, max(max(xs) + wv / 2, min(xs) + 4 * wv), snap(yb + tw))
        cv.box("m2", t)
        tracks[net] = t
        yc = yc_of[net]
        for p in pins:
            if p.net != net:
                continue
            xc, w_ = p.pad.center().x, pw(p)
            cv.box("m3", db.DBox(xc - w_ / 2, min(p.pad.bottom, yc - w_ / 2), xc + w_ / 2,
                                 max(p.pad.top, yc + w_ / 2)))
            cv.stack("m2", "m3", xc, yc, via_count(w_), via_count(tw))
    return tracks


# ------------------------------------------------------------------ oriented placement (compact plan)
ORIENT = {  # (flip: y -> -y, mirror: x -> -x) -> (rotation quarter turns, mirror at x axis first)
    (False, False): (0, False), (True, False): (0, True), (False, True): (2, True), (True, True): (2, False)}


@contextmanager
def subcell(cv: Canvas, name: str):
    """Draw into a new cell of the layout (the generators draw into cv.top)."""
    saved = cv.top
    sub = cv.ly.create_cell(name)
    cv.top = sub
    try:
        yield sub
    finally:
        cv.top = saved


def oriented(cv: Canvas, name: str, draw, x: float, y: float, flip: bool = False,
             mirror: bool = False) -> Placed:
    """`draw(cv)` builds one Placed at the origin in its own cell; the cell is instanced flipped
    (y -> -y) and/or mirrored (x -> -x) with the lower-left of the Placed's box at (x, y).
    Returns the Placed with every box in absolute coordinates."""
    with subcell(cv, name) as sub:
        p = draw(cv)
    rot, mx = ORIENT[(flip, mirror)]
    t0 = db.DTrans(rot, mx, db.DVector())
    bb = t0 * p.bbox
    t = db.DTrans(rot, mx, db.DVector(snap(x - bb.left), snap(y - bb.bottom)))
    cv.top.insert(db.DCellInstArray(sub.cell_index(), t))
    return Placed(p.name, p.kind, t * p.bbox, [Pin(q.net, t * q.pad, q.up) for q in p.pins], p.core,
                  t * p.active if p.active is not None else None, [t * b for b in p.gates],
                  {k: t * b for k, b in p.boxes.items()})


def cmim_plain(cv: Canvas, name: str, x: float, y: float, w: float, l: float,
               nets: dict[str, str]) -> Placed:
    """Kit cmim PCell alone, Metal5 plate (bottom, net M) lower-left at (x, y); boxes: 'plate' (M5),
    'top' (TopMetal1 over the MIM, net P). The caller wires the plates where they are needed."""
    cell = kit.pcell(cv.ly, "cmim", {"w": kit.um(w), "l": kit.um(l)})
    bb = cell.dbbox()
    v = db.DVector(snap(x - bb.left), snap(y - bb.bottom))
    cv.inst(cell, v.x, v.y)
    plate = bb.moved(v)
    top = cv.shapes_of(cell, "tm1")[0].moved(v)
    return Placed(name, "cmim", plate, [], boxes={"plate": plate, "top": top})


def rppd_horizontal(cv: Canvas, name: str, x: float, y: float, w: float, l: float,
                    p_right: bool = True) -> Placed:
    """Kit rppd PCell turned to lie along x, lower-left of its box at (x, y). Pin 'P' (the PCell's
    bottom contact) on the right (p_right) or left; boxes 'P'/'M' are the Metal1 heads."""
    cell = kit.pcell(cv.ly, "rppd", {"w": kit.um(w), "l": kit.um(l), "b": "0"})
    rot = 1 if p_right else 3                      # 90 degrees: the PCell's bottom goes right
    bb = db.DTrans(rot, False, db.DVector()) * cell.dbbox()
    t = db.DTrans(rot, False, db.DVector(snap(x - bb.left), snap(y - bb.bottom)))
    cv.top.insert(db.DCellInstArray(cell.cell_index(), t))
    heads = sorted((t * b for b in cv.shapes_of(cell, "m1")), key=lambda b: b.center().x)
    left, right = heads[0], heads[-1]
    return Placed(name, "rppd", t * cell.dbbox(), [],
                  boxes={"P": right, "M": left} if p_right else {"P": left, "M": right})


def inductor_ports(cv: Canvas, name: str, xc: float, y: float, w: float, s: float, d: float,
                   nr_r: int, centre_tap: bool = True) -> tuple[Placed, dict[str, tuple[str, db.DBox]]]:
    """Kit inductor3 (or inductor2) PCell centred at xc with the bottom of its port pins at y.
    Returns the Placed and {port: (metal key, pin box)}: the caller extends the ports itself."""
    pc = "inductor3" if centre_tap else "inductor2"
    for par, val in (("Smin", s), ("Wmin", w)):
        lim = float(kit.pcell_default(pc, par).rstrip("u"))
        if val < lim - 1e-6:
            print(f"warning: {name}: {par[0].lower()}={val:g}u is below the kit PCell's {par}="
                  f"{lim:g}u: expect TM2.b markers on the spiral (fix the schematic)")
    cell = kit.pcell(cv.ly, pc, {"w": kit.um(w), "s": kit.um(s), "d": kit.um(d), "nr_r": int(nr_r)})
    pins_all = [(key, b) for key in ("tm1", "tm2") for b in _pin_boxes(cv, cell, key)]
    bottom = min(b.bottom for _, b in pins_all)
    v = db.DVector(snap(xc), snap(y - bottom))
    cv.inst(cell, v.x, v.y)
    ports = {}
    for t in cell.shapes(cv.ly.layer(*kit.text_layer("ind_drw"))).each():
        p = db.DPoint(t.dtext.x, t.dtext.y)
        for key, b in pins_all:
            if b.contains(p):
                ports[t.dtext.string.upper()] = (key, b.moved(v))
    if len(ports) != (3 if centre_tap else 2):
        raise RuntimeError(f"{name}: found ports {sorted(ports)} on the {pc} PCell")
    ind = max(cv.shapes_of(cell, "ind_drw"), key=lambda b: b.area()).moved(v)
    return Placed(name, pc, cell.dbbox().moved(v), [], boxes={"ind": ind}), ports


# ------------------------------------------------------------------------------ via towers
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via between METALS[i] and METALS[i+1]: layer, size, array space, lower and upper metal enclosure
VIAS = [("via1_drw", "V1_a", "V1_b1", "V1_c1", "V1_c1"), ("via2_drw", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
        ("via3_drw", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"), ("via4_drw", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
        ("topvia1_drw", "TV1_a", "TV1_b", "TV1_c", "TV1_d"), ("topvia2_drw", "TV2_a", "TV2_b", "TV2_c", "TV2_d")]


def via_array(cv: Canvas, via: int, box: db.DBox) -> int:
    """Fill `box` (the overlap of the two metals) with an array of via number `via` (index in VIAS)
    at the kit size/space, keeping both metal enclosures. Returns the via count."""
    layer, a, b, c_lo, c_hi = VIAS[via]
    a, b, enc = rule(a), rule(b), max(rule(c_lo), rule(c_hi))
    nx = int((box.width() - 2 * enc + b + 1e-6) // (a + b))
    ny = int((box.height() - 2 * enc + b + 1e-6) // (a + b))
    if nx < 1 or ny < 1:
        raise ValueError(f"{layer}: box {box} too small for one via with enclosure {enc}")
    x0 = box.center().x - (nx * a + (nx - 1) * b) / 2
    y0 = box.center().y - (ny * a + (ny - 1) * b) / 2
    for i in range(nx):
        for j in range(ny):
            xv, yv = snap(x0 + i * (a + b)), snap(y0 + j * (a + b))
            cv.box(layer, db.DBox(xv, yv, xv + a, yv + a))
    return nx * ny


def tower(cv: Canvas, bottom: str, top: str, box: db.DBox) -> db.DBox:
    """The same pad `box` on every metal from `bottom` to `top` and full via arrays between them."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    for k in range(i0, i1 + 1):
        cv.box(METALS[k], box)
    for k in range(i0, i1):
        via_array(cv, k, box)
    return box


def sq(x: float, y: float, size: float) -> db.DBox:
    """A size x size box centred at (x, y), on grid."""
    h = size / 2
    return db.DBox(snap(x - h), snap(y - h), snap(x + h), snap(y + h))
