"""Compact floor plan of the lab-3 VCO (common-gate Colpitts, AC-coupled varactors), the tank at the
spiral's ports. Every size comes from the LVS netlist; the roles of the devices are read from
their nets (`roles`), so the plan follows the schematic as long as its topology stays the same.

    y (um)                    [ inductor3, ports LA LC LB at y = 0 ]
      -2   [    CCCp    ][C1p]    |LC, TM2|    [C1n][    CCCn    ]   TM1 leads: LA on CCCp, LB on CCCn
  RRGp ~~~~~~~~~~~~~~~~~ gp bus (M5) / gn bus (M4) ~~~~~~~~~~~~~~~~~ RRGn   (varactor bias R along x)
    ~-38   ring[MCB| MRa Tp | Vp | A B : B A | Vn | Tn MRb |MCB]ring   core + varactors flipped: gates on top
                [MCB|                                         |MCB]      MOS caps (S=D=VSS) stacked at the ends
           ---------- M2 channel: VSS VDD vb ... tp tn OUTP OUTN IREF sp VTUNE sn ----------
           [bias network][RLp RDp][ C2p ][ C2n ][RDn RLn]        C2 plates joined by an M5 bar

Tank nets (the pair gates gp/gn and the varactor gates vgp/vgn: ~8 MHz of f per fF, measured on the
schematic) never enter the channel: LA's TopMetal1 lead lands on the top plate of the coupling cap
CCCp (gp) and a short TM1 bridge joins C1p; the gate bars of the core (flipped, right under the caps)
take gp from a TM1 tab and a Metal5 bus, gn from a Metal4 bus (the two buses run on different metals
and y, crossing only at one drop); the varactor gate takes vgp straight from CCCp's Metal5 bottom
plate, and RRGp's end joins that plate. C1's bottom plate (the core source, ~1 MHz/fF) drops on
Metal3 through the gap between the pair's A and B blocks, straight through the channel onto C2's
top-plate tab: the C1 - C2 tank current runs in one short line. Everything else (drain, tail, bias,
supply: ~1 MHz/fF or less) goes through the one-track-per-net M2 channel below the ring.

Tail and mirror: the diode MR (m=2) is drawn as one finger next to each tail, their source straps
joined by a Metal2 bridge and drawn tall (several vias per strip): the mirror reads its source
voltage on the tail's own source strap (Kelvin), so the wire R of the VSS return does not enter the
mirror ratio. The left half is drawn, the right half is its mirror image (x -> -x).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ubrio.layout import geometry as g
from ubrio.layout.kit import rule, snap
from ubrio.layout.netlist import Block, Device

UM = 1e6
VSS = ("VSS", "sub!")


@dataclass
class Side:
    tank: str            # inductor port net = core gate (gp)
    core: Device         # common-gate device (MMp)
    var: Device          # MOS varactor (S = D), gate vg
    ccc: Device          # coupling cap tank - vg
    c1: Device           # tank - source
    c2: Device | None    # source - VSS
    rd: Device | None    # source - tail drain
    tail: Device | None
    rl: Device | None    # drain load to VDD
    rg: Device | None    # varactor gate bias resistor
    port: str            # LA or LB


@dataclass
class Roles:
    ind: Device
    sides: list[Side]    # [left (LA), right (LB)]
    mirror: Device | None
    rest: list[Device]   # bias network and anything else: bottom row, centre
    mcaps: list[Device]  # MOS capacitors (S = D = bulk on VSS): rows inside the ring, under the MOS row


def _other(d: Device, net: str) -> str | None:
    keys = ("P", "M") if d.kind in ("cmim", "rppd") else None
    if not keys:
        return None
    a, b = d.nets["P"], d.nets["M"]
    return b if a == net else a if b == net else None


def roles(block: Block, pair: tuple[Device, Device]) -> Roles:
    inds = block.of_kind("inductor3") + block.of_kind("inductor2")
    ind = inds[0]
    used: set[str] = {ind.name}
    sides = []
    for port in ("LA", "LB"):
        tank = ind.nets[port]
        core = next((d for d in pair if d.nets["G"] == tank), None)
        if core is None:
            raise ValueError(f"compact plan: no core device with its gate on {tank} (common-gate Colpitts expected)")
        src, drn = core.nets["S"], core.nets["D"]
        vars_ = {d.nets["G"]: d for d in block.of_kind("nmos") if d.nets["S"] == d.nets["D"]}
        ccc = next((d for d in block.of_kind("cmim") if _other(d, tank) in vars_), None)
        c1 = next((d for d in block.of_kind("cmim") if _other(d, tank) == src), None)
        if ccc is None or c1 is None:
            raise ValueError(f"compact plan: {tank} needs a coupling cap to a varactor gate and a cap to {src}")
        vg = _other(ccc, tank)
        var = vars_[vg]
        c2 = next((d for d in block.of_kind("cmim") if d is not c1 and _other(d, src) in VSS), None)
        rd = next((d for d in block.of_kind("rppd") if _other(d, src) is not None), None)
        tail = None
        if rd is not None:
            tn = _other(rd, src)
            tail = next((d for d in block.of_kind("nmos") if d.nets["D"] == tn), None)
        rl = next((d for d in block.of_kind("rppd") if _other(d, drn) is not None), None)
        rg = next((d for d in block.of_kind("rppd") if _other(d, vg) is not None), None)
        s = Side(tank, core, var, ccc, c1, c2, rd, tail, rl, rg, port)
        sides.append(s)
        used |= {d.name for d in (core, var, ccc, c1, c2, rd, tail, rl, rg) if d is not None}
    mirror = None
    tails = [s.tail for s in sides if s.tail]
    if tails:
        mirror = next((d for d in block.of_kind("nmos") if d.name not in used and d.nets["G"] == d.nets["D"]
                       == tails[0].nets["G"]), None)
        if mirror is not None:
            used.add(mirror.name)
    rest = [d for d in block.devices if d.name not in used]
    # a MOS with S, D and bulk on VSS is a decoupling capacitor on its gate net (e.g. the varactor-bias
    # low-pass MCB): it is a gate, so it goes inside the guard ring
    mcaps = [d for d in rest if d.kind == "nmos" and d.nets["S"] == d.nets["D"] and d.nets["S"] in VSS]
    rest = [d for d in rest if d not in mcaps]
    for d in rest:
        if d.kind == "nmos":
            raise ValueError(f"compact plan: MOS {d.name} has no place (core, varactor, tail, mirror, MOS cap)")
    return Roles(ind, sides, mirror, rest, mcaps)


# ------------------------------------------------------------------------------------ the plan
def _probe(draw):
    """Build one generator on a throw-away canvas (sizes before placing)."""
    return draw(g.Canvas("probe"))


def _mos_draw(name, w, l, ng, nets, bar=None, gate_strap="full", gate_pad=None):
    return lambda cv: g.mos(cv, name, 0.0, 0.0, w, l, ng, nets, bar, gate_strap, gate_pad)


def _m_total(d: Device) -> tuple[float, int]:
    m = int(round(d.params.get("m", 1)))
    ng = int(round(d.params.get("ng", 1)))
    return d.params["w"] * UM * m, ng * m


def _one_copy(d: Device, what: str) -> None:
    if int(round(d.params.get("m", 1))) != 1:
        raise ValueError(f"compact plan: {what} {d.name} with m>1 is not supported (draw one device)")


class Plan:
    """Draws the compact VCO (see the module docstring). `opt` is vco.Options."""

    def __init__(self, cv: g.Canvas, block: Block, pair, opt):
        self.cv, self.block, self.opt = cv, block, opt
        self.r = roles(block, pair)
        self.placed: list[g.Placed] = []
        self.upper: list[g.Pin] = []      # channel pins above the channel
        self.lower: list[g.Pin] = []      # channel pins below it
        self.labels: dict[str, tuple[str, float, float]] = {}   # tank nets: (metal key, x, y)
        self.core_names: list[str] = []
        self.core_placed: list[g.Placed] = []
        self.ring: g.Placed | None = None
        self.vw = g.vertical_width()
        self.c1_drop: dict[str, float] = {}
        self.rg_far: dict[str, g.Pin] = {}   # varactor bias resistors' far (bias) ends: channel pins

    # ---------------------------------------------------------------- helpers
    def place(self, name, draw, x, y, flip=False, mirror=False) -> g.Placed:
        p = g.oriented(self.cv, name, draw, x, y, flip, mirror)
        self.placed.append(p)
        return p

    def pin_pad(self, net: str, x: float, y: float, bottom: str, upper: bool = True) -> g.Pin:
        """Via tower from `bottom` (>= m3) or up from m1 to an M3 landing pad at (x, y): a channel pin."""
        cv, vw = self.cv, self.vw
        if bottom in ("m1", "m2"):
            small = g.sq(x, y, 0.9)
            g.tower(cv, bottom, "m2", small) if bottom == "m1" else cv.box("m2", small)
            g.via_array(cv, 1, small)
            pad = g.sq(x, y, vw)
            cv.box("m3", pad)
        else:
            pad = g.tower(cv, "m3", bottom, g.sq(x, y, vw))
        pin = g.Pin(net, pad)
        (self.upper if upper else self.lower).append(pin)
        return pin

    # ---------------------------------------------------------------- build
    def build(self):
        cv, opt, r, vw = self.cv, self.opt, self.r, self.vw
        ind = r.ind
        ip = ind.params
        ind_p, ports = g.inductor_ports(cv, ind.name, 0.0, 0.0, ip["w"] * UM, ip["s"] * UM, ip["d"] * UM,
                                        int(round(ip["nr_r"])), centre_tap=ind.kind == "inductor3")
        self.placed.append(ind_p)
        la, lb = ports["LA"][1], ports["LB"][1]
        if not (ports["LA"][0] == ports["LB"][0] == "tm1") or abs(la.center().x + lb.center().x) > 0.01:
            raise ValueError("compact plan: expects LA/LB on TopMetal1, symmetric about the centre tap")
        left, right = r.sides
        for s in r.sides:
            _one_copy(s.ccc, "coupling cap")
            _one_copy(s.c1, "tank cap")
        # ---- row T: coupling cap under the port, C1 beside it (outside), top plates on TM1 = tank net
        y_top = -opt.port_gap
        pc = _probe(lambda c: g.cmim_plain(c, "p", 0, 0, left.ccc.params["w"] * UM, left.ccc.params["l"] * UM, {}))
        p1 = _probe(lambda c: g.cmim_plain(c, "p", 0, 0, left.c1.params["w"] * UM, left.c1.params["l"] * UM, {}))
        inset = pc.boxes["plate"].right - pc.boxes["top"].right
        x_ccc = snap(la.right + inset - pc.bbox.width())        # CCC top plate right edge under LA's
        caps = {}
        for side, sign in ((left, -1), (right, +1)):
            def xl(x_left, width):   # left edge of the mirror image of [x_left, x_left+width]
                return x_left if sign < 0 else snap(-(x_left + width))
            ccc = g.cmim_plain(cv, side.ccc.name, xl(x_ccc, pc.bbox.width()), y_top - pc.bbox.height(),
                               side.ccc.params["w"] * UM, side.ccc.params["l"] * UM, side.ccc.nets)
            x_c1 = x_ccc + pc.bbox.width() + opt.cap_gap      # C1 on the inner side, towards the centre tap
            c1 = g.cmim_plain(cv, side.c1.name, xl(x_c1, p1.bbox.width()), y_top - p1.bbox.height(),
                              side.c1.params["w"] * UM, side.c1.params["l"] * UM, side.c1.nets)
            self.placed += [ccc, c1]
            caps[side.port] = (ccc, c1)
            port = la if sign < 0 else lb
            top = ccc.boxes["top"]
            lead = db.DBox(max(port.left, top.left), top.top - 1.0, min(port.right, top.right), port.bottom + 1.0)
            if lead.width() < rule("TM1_a"):
                raise ValueError(f"compact plan: {side.port} lead does not land on {side.ccc.name}'s top plate")
            cv.box("tm1", lead)
            t1 = c1.boxes["top"]
            lo, hi = (top, t1) if sign < 0 else (t1, top)
            cv.box("tm1", db.DBox(lo.right - 1.0, min(top.top, t1.top) - 2.0, hi.left + 1.0, min(top.top, t1.top)))
            self.labels[side.tank] = ("tm1", lead.center().x, lead.center().y)
            self.labels[_other(side.ccc, side.tank)] = ("m5", ccc.boxes["plate"].center().x,
                                                        ccc.boxes["plate"].center().y)
        # ---- band levels under the caps
        ccc_l, c1_l = caps["LA"]
        y_c = min(ccc_l.boxes["plate"].bottom, c1_l.boxes["plate"].bottom)
        tm1_pad = snap(max(rule("TM1_a"), rule("TV1_a") + 2 * rule("TV1_d")) + 0.04)
        bw = opt.bus_width
        y1 = snap(y_c - rule("Mn_f") - tm1_pad / 2 - 0.2)           # gp bus (M5)
        y2 = snap(y1 - tm1_pad / 2 - bw / 2 - opt.bus_space)          # gn bus (M4), kept off the gp bus
        y_g = snap(y2 - bw / 2 - rule("Mn_b") - 0.2 - opt.tank_pad / 2)   # gate landings of the flipped row
        # ---- MOS row (left half drawn, right half its mirror image)
        a, b = r.sides[0].core, r.sides[1].core
        wc, ngc = _m_total(a)
        if ngc % 2:
            raise ValueError(f"compact plan: core pair needs an even finger count ({a.name}: {ngc})")
        lc = a.params["l"] * UM
        core_draw = {s.port: _mos_draw(s.core.name, wc / 2, lc, ngc // 2, s.core.nets, opt.core_bar, gate_strap="pad",
                                        gate_pad=opt.tank_pad)
                     for s in r.sides}
        var_draw = {}
        for s in r.sides:
            wv, ngv = _m_total(s.var)
            var_draw[s.port] = _mos_draw(s.var.name, wv, s.var.params["l"] * UM, ngv, s.var.nets, gate_strap="pad",
                                         gate_pad=opt.tank_pad)
        tail_draw, mr_draw = {}, {}
        mr = r.mirror
        if mr is not None:
            wm, ngm = _m_total(mr)
            if ngm % 2:
                raise ValueError(f"compact plan: mirror {mr.name} needs an even finger count to sit at both tails")
        for s in r.sides:
            if s.tail is not None:
                wt, ngt = _m_total(s.tail)
                tail_draw[s.port] = _mos_draw(s.tail.name, wt, s.tail.params["l"] * UM, ngt, s.tail.nets, opt.tail_bar)
            if mr is not None:
                mr_draw[s.port] = _mos_draw(f"{mr.name}", wm / 2, mr.params["l"] * UM, ngm // 2, mr.nets, opt.tail_bar)
        # top of every row device at y_rt: the flipped core's gate pad centre lands on y_g
        pf = g.oriented(g.Canvas("probe"), "p", core_draw["LA"], 0.0, 0.0, flip=True)
        y_rt = snap(y_g + (pf.bbox.top - pf.pins[0].pad.center().y))
        gap_pair = snap(rule("Act_b") + 2 * g.column_pitch())
        pitch_g = None
        row: dict[str, dict[str, g.Placed]] = {"LA": {}, "LB": {}}
        dummies: list[db.DBox] = []
        for side, sign in ((left, -1), (right, +1)):
            mir = sign > 0
            tag = side.port

            def put(key, draw, flip, x_inner, name):
                """place so the device's inner edge (towards the centre) is at |x| = x_inner"""
                w_ = _probe(draw).bbox.width()
                h_ = _probe(draw).bbox.height()
                x_left = -x_inner - w_ if sign < 0 else x_inner
                p = self.place(f"{name}_{tag}", draw, snap(x_left), snap(y_rt - h_), flip, mir)
                row[tag][key] = p
                return p
            # A B B A: the left core (gate on LA's net) outer on both sides, the right core inner
            pB = put("B", core_draw["LB"], True, gap_pair / 2, f"{b.name}.in")
            pA = put("A", core_draw["LA"], True, gap_pair / 2 + pB.bbox.width() + opt.pair_gap, f"{a.name}.out")
            self.core_placed += [pA, pB]
            # dummy poly stripes outside the outer block's active, at the finger pitch
            act, gates = pA.active, sorted(pA.gates, key=lambda q: q.left)
            if len(gates) > 1:
                pitch_g = gates[1].left - gates[0].left
            pg = snap(pitch_g or (lc + 2 * rule("Gat_b")))
            gt = gates[0]
            x_out = act.left - rule("Gat_d") if sign < 0 else act.right + rule("Gat_d")
            for k in range(opt.dummies):
                x_in = x_out + (-1 if sign < 0 else 1) * k * pg
                x_far = x_in + (-1 if sign < 0 else 1) * lc
                dbx = db.DBox(snap(min(x_in, x_far)), gt.bottom, snap(max(x_in, x_far)), gt.top)
                cv.box("poly", dbx)
                dummies.append(dbx)
            outer = abs(x_out) + opt.dummies * pg + opt.device_gap
            pV = put("V", var_draw[tag], True, outer, side.var.name)
            if side.tail is not None:
                pT = put("T", tail_draw[tag], False, abs(pV.bbox.left if sign < 0 else pV.bbox.right) + opt.device_gap,
                         side.tail.name)
                if mr is not None:
                    pM = put("M", mr_draw[tag], False, abs(pT.bbox.left if sign < 0 else pT.bbox.right) + opt.kelvin_gap,
                             f"{mr.name}.{tag}")
                    # Kelvin: the mirror finger's source and gate straps joined to the tail's
                    for key in ("S_bar", "G_bar"):
                        bt, bm = pT.boxes[key], pM.boxes[key]
                        if abs(bt.bottom - bm.bottom) > 1e-3 or abs(bt.top - bm.top) > 1e-3:
                            raise RuntimeError(f"{key} of tail and mirror not aligned")
                        lo_, hi_ = (bm, bt) if sign < 0 else (bt, bm)
                        cv.box("m2", db.DBox(lo_.right - 0.1, bt.bottom, hi_.left + 0.1, bt.top))
        self.core_names = [a.name, b.name]
        # ---- tank wiring in the band
        gp_x = {}
        for side, sign in ((left, -1), (right, +1)):
            pA, pB, pV = row[side.port]["A"], row[side.port]["B"], row[side.port]["V"]
            gp_x[side.port] = (pA.pins[0].pad.center().x, pB.pins[0].pad.center().x, pV.pins[0].pad.center().x)
        xa_l, xb_l, xv_l = gp_x["LA"]        # left A (left core, gate on LA's net), left B (right core), left varactor
        xa_r, xb_r, xv_r = gp_x["LB"]
        # feed: on the top plate, at least a pad plus a bus width out from the A drop (the mirror-image
        # feed of the other half must clear this half's far A drop)
        top_l = caps["LA"][0].boxes["top"]
        x_f = snap(min(xa_l - (tm1_pad / 2 + bw / 2 + rule("Mn_b") + 0.8), top_l.right - tm1_pad / 2 - 0.2))
        for side, xf, y_bus, metal in ((left, x_f, y1, "m5"), (right, -x_f, y2, "m4")):
            ccc, c1 = caps[side.port]
            top = ccc.boxes["top"]
            if not (top.left + tm1_pad / 2 <= xf <= top.right - tm1_pad / 2):
                raise ValueError(f"compact plan: tank feed at x={xf:.2f} is off {side.ccc.name}'s top plate")
            # TM1 tab from the top plate down to the bus level, tower to the bus metal
            cv.box("tm1", db.DBox(snap(xf - tm1_pad / 2), snap(y_bus - tm1_pad / 2), snap(xf + tm1_pad / 2),
                                  snap(top.bottom + 0.5)))
            g.tower(cv, metal, "tm1", g.sq(xf, y_bus, tm1_pad))
        tp = opt.tank_pad
        # gp: M5 bus at y1 from the left feed over both A drops; gn: M4 bus at y2 from the right feed over
        # both B drops, stretched to the same length (equal bus C on both halves), stopping short of the A drop
        half = tm1_pad / 2
        cv.box("m5", db.DBox(snap(x_f - half), snap(y1 - bw / 2), snap(xa_r + bw / 2), snap(y1 + bw / 2)))
        gn_far = min(xb_l - bw / 2, xa_l + bw / 2 + rule("Mn_b") + 1.0)
        cv.box("m4", db.DBox(snap(gn_far), snap(y2 - bw / 2), snap(-x_f + half), snap(y2 + bw / 2)))
        for x_d in (xa_l, xa_r):        # A gates: M5 drops + towers
            cv.box("m5", db.DBox(snap(x_d - bw / 2), y_g, snap(x_d + bw / 2), snap(y1)))
            g.tower(cv, "m3", "m5", g.sq(x_d, y_g, tp))
        for x_d in (xb_l, xb_r):        # B gates: M4 drops + towers
            cv.box("m4", db.DBox(snap(x_d - bw / 2), y_g, snap(x_d + bw / 2), snap(y2)))
            g.tower(cv, "m3", "m4", g.sq(x_d, y_g, tp))
        # varactor gates: M5 straight down from the coupling cap's bottom plate
        for side, xv in ((left, xv_l), (right, xv_r)):
            plate = caps[side.port][0].boxes["plate"]
            if not plate.left + vw / 2 <= xv <= plate.right - vw / 2:
                raise ValueError(f"compact plan: varactor {side.var.name} gate is not under {side.ccc.name}")
            if abs(xv) < abs(x_f) + half + rule("Mn_f") + vw / 2:
                raise ValueError("compact plan: varactor gate drop too close to the tank feed")
            cv.box("m5", db.DBox(snap(xv - tp / 2), y_g, snap(xv + tp / 2), snap(plate.bottom + 0.5)))
            g.tower(cv, "m3", "m5", g.sq(xv, y_g, tp))
        # ---- varactor bias resistors along x in the band, their tank end on the coupling cap's plate
        rg_boxes = []
        for side, sign in ((left, -1), (right, +1)):
            rg = side.rg
            if rg is None:
                continue
            _one_copy(rg, "varactor bias resistor")
            vg = _other(side.ccc, side.tank)
            plate = caps[side.port][0].boxes["plate"]
            vg_pin = "P" if rg.nets["P"] == vg else "M"
            p_right = (vg_pin == "P") == (sign < 0)         # tank end towards the cap
            pr = _probe(lambda c: g.rppd_horizontal(c, "p", 0, 0, rg.params["w"] * UM, rg.params["l"] * UM, p_right))
            y_r = snap(y_c - 0.3 - pr.bbox.height())
            x_r = snap(plate.left - 1.5 - pr.bbox.width()) if sign < 0 else snap(plate.right + 1.5)
            rp = g.rppd_horizontal(cv, rg.name, x_r, y_r, rg.params["w"] * UM, rg.params["l"] * UM, p_right)
            self.placed.append(rp)
            rg_boxes.append((rg.name, rp.bbox))
            head = rp.boxes[vg_pin]
            hb = g.tower(cv, "m1", "m5", g.sq(head.center().x, head.center().y, 0.9))
            if sign < 0:
                cv.box("m5", db.DBox(hb.left, hb.bottom, plate.left + 1.0, plate.bottom + 0.5))
            else:
                cv.box("m5", db.DBox(plate.right - 1.0, hb.bottom, hb.right, plate.bottom + 0.5))
            far = rp.boxes["M" if vg_pin == "P" else "P"]
            self.rg_far[side.port] = self.pin_pad(rg.nets["M" if vg_pin == "P" else "P"], snap(far.center().x),
                                                  snap(far.center().y), "m1")
        mcaps = self._place_mcaps(row, dummies, ports.get("LC"))
        # ---- guard ring around the MOS row
        mos_boxes = [p.bbox for side in row.values() for p in side.values()] + dummies + [p.bbox for p in mcaps]
        hole = mos_boxes[0]
        for bx in mos_boxes[1:]:
            hole = hole + bx
        hole = hole.enlarged(opt.ring_clearance, opt.ring_clearance)
        xh = max(-hole.left, hole.right)       # symmetric about the centre tap even if the MOS caps are not
        hole = db.DBox(-xh, hole.bottom, xh, hole.top)
        hole = db.DBox(snap(hole.left), snap(hole.bottom), snap(hole.right), snap(hole.top))
        if opt.fault != "no_guard_ring":
            self.ring = g.guard_ring(cv, hole, opt.ring_width, "VSS", pins_at="bottom")
            self.upper += self.ring.pins
        ring_out = hole.enlarged(opt.ring_width, opt.ring_width)
        for name, bx in rg_boxes:
            if bx.bottom < ring_out.top + 0.5 and (bx.right > ring_out.left and bx.left < ring_out.right):
                raise ValueError(f"compact plan: {name} overlaps the guard ring")
        for side in row.values():
            for key, p in side.items():
                for pin in p.pins:
                    if key in ("A", "B", "V") and pin is p.pins[0]:
                        continue            # gate of core/varactor: tank net, wired above
                    self.upper.append(pin)
        y_pin = snap(ring_out.bottom - 1.0 - vw / 2)
        # ---- C1 bottom plate (core source): Metal3 straight down through the gap between the A and B
        # blocks of the pair (no M3 there) to the channel, right over the core's own sources
        for side, sign in ((left, -1), (right, +1)):
            c1 = caps[side.port][1]
            plate = c1.boxes["plate"]
            src = _other(side.c1, side.tank)
            pA, pB = row[side.port]["A"], row[side.port]["B"]
            xs = snap((pA.bbox.right + pB.bbox.left) / 2 if sign < 0 else (pB.bbox.right + pA.bbox.left) / 2)
            if not plate.left + vw / 2 <= xs <= plate.right - vw / 2:
                raise ValueError(f"compact plan: {side.c1.name} is not over the A-B gap of the pair")
            dw = opt.tank_drop_width
            y_t = snap(plate.bottom - 0.6 - dw / 2)
            cv.box("m5", db.DBox(snap(xs - dw / 2), y_t, snap(xs + dw / 2), snap(plate.bottom + 0.5)))
            g.tower(cv, "m3", "m5", g.sq(xs, y_t, dw))
            cv.box("m3", db.DBox(snap(xs - dw / 2), y_pin, snap(xs + dw / 2), y_t))
            pin = g.Pin(src, g.sq(xs, y_pin, dw), width=dw)
            cv.box("m3", pin.pad)
            self.upper.append(pin)
            self.c1_drop[side.port] = xs
        # ---- centre tap (VDD) down the middle on TopMetal2 to the channel
        lc_port = ports.get("LC")
        if lc_port is not None:
            key, lcb = lc_port
            wl = opt.tap_width
            cv.box(key, db.DBox(snap(lcb.center().x - wl / 2), snap(y_pin - wl / 2), snap(lcb.center().x + wl / 2),
                                lcb.bottom + 1.0))
            pad = g.tower(cv, "m3", key, g.sq(lcb.center().x, y_pin, wl))
            self.upper.append(g.Pin(ind.nets["LC"], pad))
        if self.ring is not None:
            self._strap_mcaps(mcaps, hole)
        # ---- channel and bottom row
        upper_bottom = min(p.pad.bottom for p in self.upper)
        nets = {p.net for p in self.upper}
        bottom_devs = self._bottom_devices()
        for d, _ in bottom_devs:
            nets |= {n for k, n in d.nets.items() if k in ("P", "M")}
        order = self._track_order(nets)
        widths = {n: opt.supply_track_width for n in ("VDD", "VSS") if n in nets}
        for side in r.sides:      # the core current (DC) runs in the source, drain and tail-drain tracks
            for n in (side.core.nets["S"], side.core.nets["D"]) + ((side.tail.nets["D"],) if side.tail else ()):
                widths[n] = opt.current_track_width
        height = 0.0
        for i, n in enumerate(order):
            w_ = widths.get(n, opt.track_width)
            if i:
                height += max(g.track_space(widths.get(order[i - 1], opt.track_width), opt.track_space),
                              g.track_space(w_, opt.track_space))
            height += w_
        y0 = snap(upper_bottom - 2.0 - height)
        self._place_bottom(bottom_devs, snap(y0 - 2.5))
        self.tracks = g.route_tracks(cv, self.upper + self.lower, y0, opt.track_width, order, opt.track_space,
                                     widths, {n: opt.supply_vertical_width for n in widths})
        return self

    def _place_mcaps(self, row, dummies, lc_port) -> list[g.Placed]:
        """MOS capacitors (S = D = VSS, e.g. MCB on vbf): `opt.mcap_rows` blocks stacked under the MOS
        row, inside the guard ring (the ring rule wants every gate in it). Each block is shifted along x
        until its three M3 landings clear every column that comes down from the MOS row (its pins and
        the C1 drops, the centre-tap tower): the row's verticals then pass over the blocks' M2 straps untouched. Only the gate
        landing becomes a channel pin; S/D are strapped to the ring's sides (_strap_mcaps)."""
        opt, out = self.opt, []
        if opt.mcap_place == "ends":
            return self._place_mcaps_ends(row, dummies)
        boxes = [p.bbox for sd in row.values() for p in sd.values()] + dummies
        y_next = min(b.bottom for b in boxes) - opt.device_gap
        taken = [q.pad.center().x for sd in row.values() for p in sd.values() for q in p.pins]
        for sd in row.values():      # the C1 drops run between the A and B blocks (see build)
            a_, b_ = sd["A"].bbox, sd["B"].bbox
            taken.append((a_.right + b_.left) / 2 if a_.center().x < b_.center().x else (b_.right + a_.left) / 2)
        clear = self.vw + rule("Mn_b") + 0.05
        drops = {len(taken) - 2, len(taken) - 1}       # indices of the (wider) C1 drops
        need = [clear + (opt.tank_drop_width - self.vw) / 2 if i in drops else clear for i in range(len(taken))]
        if lc_port is not None:     # the centre tap's tower (tap_width wide) sits on the channel's pin row
            taken.append(lc_port[1].center().x)
            need.append(clear + (opt.tap_width - self.vw) / 2)
        for d in self.r.mcaps:
            wt, ngt = _m_total(d)
            rows = max(1, min(opt.mcap_rows, ngt))
            if ngt % rows:
                raise ValueError(f"compact plan: MOS cap {d.name}: {ngt} fingers do not split into {rows} rows")
            draw = _mos_draw(d.name, wt / rows, d.params["l"] * UM, ngt // rows, d.nets)
            p0 = _probe(draw)
            cols = [q.pad.center().x - p0.bbox.center().x for q in p0.pins]
            for step in range(400):     # 0, +0.5, -0.5, +1, ...: the smallest shift that clears
                dx = snap(0.5 * ((step + 1) // 2) * (1 if step % 2 else -1))
                if all(abs(c + dx - t) >= n for c in cols for t, n in zip(taken, need)):
                    break
            else:
                raise ValueError(f"compact plan: no free columns for {d.name}'s landings")
            # the blocks stacked at the same x: their gate landings share one column, joined on M3
            # (nothing else crosses it), and only the lowest one is the channel pin
            prev = None
            for k in range(rows):
                p = self.place(f"{d.name}.{k}", draw, snap(dx - p0.bbox.width() / 2), snap(y_next - p0.bbox.height()))
                out.append(p)
                gp = p.pins[0].pad
                if prev is not None:
                    self.cv.box("m3", db.DBox(gp.left, gp.center().y, gp.right, prev.center().y))
                prev = gp
                y_next = p.bbox.bottom - opt.device_gap
            self.upper.append(out[-1].pins[0])
        return out

    def _place_mcaps_ends(self, row, dummies) -> list[g.Placed]:
        """MOS capacitors split over both ends of the MOS row (mirror images), `opt.mcap_rows` blocks
        per end stacked down from the row's top (fingers split as evenly as they go, outer edges
        aligned on the ring side), inside the ring: the row's verticals run down beside them, crossing
        no MOS-cap poly (they would pick up C on the core source/drain nets). The varactor-bias
        resistor's far end (same net, vbf) jogs on M3 into the top block's gate landing; each block's
        gate landing is a vbf channel pin (a landing in the column of one above is joined to it instead:
        that one's vertical passes through it)."""
        opt, out = self.opt, []
        boxes = [p.bbox for sd in row.values() for p in sd.values()] + dummies
        edge = max(max(-b.left, b.right) for b in boxes) + opt.device_gap
        top = max(b.top for b in boxes)
        clear = self.vw + rule("Mn_b") + 0.05
        for d in self.r.mcaps:
            wt, ngt = _m_total(d)
            rows = max(1, opt.mcap_rows)
            if ngt % 2 or ngt // 2 < rows:
                raise ValueError(f"compact plan: MOS cap {d.name}: {ngt} fingers do not split into 2 x {rows} blocks")
            half = ngt // 2
            split = [half // rows + (1 if k < half % rows else 0) for k in range(rows)]
            draws = [_mos_draw(d.name, wt / ngt * n, d.params["l"] * UM, n, d.nets) for n in split]
            probes = [_probe(dr) for dr in draws]
            x_out = -edge - max(p0.bbox.width() for p0 in probes)      # the outer edge, left half
            placed = {"LA": [], "LB": []}
            y = top
            for k, (dr, p0) in enumerate(zip(draws, probes)):
                w_, h_ = p0.bbox.width(), p0.bbox.height()
                y = snap(y - h_)
                for port, mir, x in (("LA", False, x_out), ("LB", True, -(x_out + w_))):
                    p = self.place(f"{d.name}.{port}{k}", dr, snap(x), y, False, mir)
                    out.append(p)
                    placed[port].append(p)
                y -= opt.device_gap
            for port, blocks in placed.items():
                pins = []           # (gate landing, it is a channel pin)
                for k, p in enumerate(blocks):
                    gp = p.pins[0].pad
                    for q in blocks[k + 1:]:   # this landing's vertical passes the blocks below
                        for pin in q.pins[1:]:
                            if abs(pin.pad.center().x - gp.center().x) < clear:
                                raise ValueError(f"compact plan: {d.name} gate column meets a S/D landing below")
                    same = next((c for c in pins if abs(c.center().x - gp.center().x) < 1e-3), None)
                    if same is not None:
                        self.cv.box("m3", db.DBox(gp.left, gp.center().y, gp.right, same.center().y))
                        continue
                    pins.append(gp)
                    self.upper.append(g.Pin(d.nets["G"], gp))
                rgp = self.rg_far.get(port)
                if rgp is not None and rgp.net == d.nets["G"]:
                    self.upper.remove(rgp)
                    t, r_ = blocks[0].pins[0].pad, rgp.pad
                    self.cv.box("m3", db.DBox(min(r_.left, t.left), r_.bottom, max(r_.right, t.right), r_.top))
                    self.cv.box("m3", db.DBox(t.left, t.center().y, t.right, r_.top))
        return out

    @staticmethod
    def _side_of(p: g.Placed) -> str:
        return "LA" if p.bbox.center().x < 0 else "LB"

    def _strap_mcaps(self, mcaps, hole) -> None:
        """S and D straps (M2) of each MOS-cap block out to both sides of the ring, via1 arrays on its
        Metal1: VSS straight from the ptap ring, no channel track or vertical."""
        cv, w = self.cv, self.opt.ring_width
        h = snap(rule("V1_a") + 2 * rule("V1_c1") + 0.2)
        for p in mcaps:
            for key, up in (("S_bar", True), ("D_bar", False)):
                bar = p.boxes[key]
                y0, y1 = (bar.bottom, snap(bar.bottom + h)) if up else (snap(bar.top - h), bar.top)
                for xr0, xr1, xb in ((hole.left - w, hole.left, bar.left), (hole.right, hole.right + w, bar.right)):
                    if abs(xb - (xr0 + xr1) / 2) > self.opt.ring_clearance + w + 1.0:
                        continue            # that side of the block faces the MOS row, not the ring
                    cv.box("m2", db.DBox(min(xr0, xb), y0, max(xr1, xb), y1))
                    g.via_array(cv, 0, db.DBox(xr0, y0, xr1, y1))

    def _bottom_devices(self):
        """(device, side) for the bottom row: per side C2, RD, RL; centre: the rest (bias network)."""
        out = []
        for s in self.r.sides:
            for d in (s.rd, s.rl):
                if d is not None:
                    out.append((d, s.port))
        out += [(d, "C") for d in self.r.rest if d.kind in ("cmim", "rppd")]
        return out

    def _gen(self, d: Device):
        if d.kind == "cmim":
            return lambda cv, name, x, y: g.cmim(cv, name, x, y, d.params["w"] * UM, d.params["l"] * UM, d.nets)
        if d.nets.get("B") not in VSS:
            raise ValueError(f"{d.name}: body on {d.nets.get('B')}; the layout ties the substrate to VSS")
        if int(round(d.params.get("b", 0))):
            raise ValueError(f"{d.name}: rppd with bends (b>0) is not supported; use b=0")
        return lambda cv, name, x, y: g.rppd(cv, name, x, y, d.params["w"] * UM, d.params["l"] * UM, 0, d.nets)

    def _place_bottom(self, devs, y_top):
        """Bottom row, its top at y_top: the bias network in the centre, each half's devices outwards,
        the right half the mirror image of the left. A device moves outwards until none of its pins
        (nor its mirror image's) shares a column with a vertical coming down from above."""
        gap = self.opt.device_gap
        clear = max(self.vw, self.opt.supply_vertical_width) + rule("Mn_b") + 0.05
        taken = [p.pad.center().x for p in self.upper]

        def ok(xs):
            return all(abs(x - t) >= clear for x in xs for t in taken)

        def draw_at(gen, name):
            return lambda cv: gen(cv, name, 0.0, 0.0)

        centre, sides = [], {"LA": [], "LB": []}
        for d, side in devs:
            gen = self._gen(d)
            for k in range(int(round(d.params.get("m", 1)))):
                p = gen(g.Canvas("probe"), "p", 0.0, 0.0)
                (centre if side == "C" else sides[side]).append((d, f"{d.name}.{k}", gen, p))
        left, right = sides["LA"], sides["LB"]
        if len(left) != len(right):
            raise ValueError("compact plan: the two halves' bottom-row devices differ")
        edge = max(3.0 + gap / 2, self._place_c2(y_top) + gap)  # first free |x| on either side of the centre
        for (dl, nl, gl, pl), (dr, nr, gr, pr) in zip(left, right):
            w_ = pl.bbox.width()
            xl = -edge - w_
            while True:       # left copy at [xl, xl+w_]; right copy mirrored at [-(xl+w_), -xl]
                xs_l = [q.pad.center().x - pl.bbox.left + xl for q in pl.pins]
                if ok(xs_l) and ok([-v for v in xs_l]):
                    break
                xl -= 0.5
            y = snap(y_top - pl.bbox.height())
            for dd, name, gen, mirror, x_ in ((dl, nl, gl, False, xl), (dr, nr, gr, True, -(xl + w_))):
                p = self.place(name, draw_at(gen, name), snap(x_), y, False, mirror)
                self.lower += p.pins
            edge = -xl + gap
        # the bias network (shared, quiet nets) further out on the left
        x = -edge
        for d, name, gen, p0 in centre:
            xr = x
            while not ok([q.pad.center().x - p0.bbox.right + xr for q in p0.pins]):
                xr -= 0.5
            p = gen(self.cv, name, snap(xr - p0.bbox.width()), snap(y_top - p0.bbox.height()))
            self.placed.append(p)
            self.lower += p.pins
            x = p.bbox.left - gap

    def _place_c2(self, y_top: float) -> float:
        """C2 (core source to VSS) right under its C1 drop: the C1 - C2 tank current runs in one straight
        wide Metal3 line (tower on C2's top-plate tab at the drop's x); the two C2 bottom plates joined
        by a wide Metal5 bar (the differential return of C2p/C2n never leaves the pair) with one VSS
        pin on it. Returns the |x| the bottom row's other devices start from."""
        cv, opt = self.cv, self.opt
        sides = self.r.sides
        if any(s.c2 is None for s in sides) or not self.c1_drop:
            return 0.0
        for s in sides:
            _one_copy(s.c2, "C2")
        dw = opt.tank_drop_width
        w2, l2 = sides[0].c2.params["w"] * UM, sides[0].c2.params["l"] * UM
        pr = _probe(lambda c: g.cmim_plain(c, "p", 0, 0, w2, l2, {}))
        pw_, ph = pr.bbox.width(), pr.bbox.height()
        tab_h = snap(rule("Mn_f") + dw + 0.2)            # tower above the plate, clear of the wide plate
        plates, reach = [], 0.0
        for s in sides:
            xs = self.c1_drop[s.port]
            c2 = g.cmim_plain(self.cv, s.c2.name, snap(xs - pw_ / 2), snap(y_top - tab_h - ph), w2, l2, s.c2.nets)
            self.placed.append(c2)
            plate, top = c2.boxes["plate"], c2.boxes["top"]
            yt = snap(plate.top + tab_h - dw / 2)
            cv.box("tm1", db.DBox(snap(xs - dw / 2), snap(top.top - 0.5), snap(xs + dw / 2), snap(yt + dw / 2)))
            pad = g.tower(cv, "m3", "tm1", g.sq(xs, yt, dw))
            src = _other(s.c2, "VSS") or _other(s.c2, "sub!")
            self.lower.append(g.Pin(src, pad, width=dw))
            plates.append(plate)
            reach = max(reach, abs(plate.left), abs(plate.right))
        a, b = sorted(plates, key=lambda q: q.left)
        bar_h = min(opt.c2_bar, a.height() / 2)
        yb = snap(a.center().y - bar_h / 2)
        cv.box("m5", db.DBox(snap(a.right - 0.5), yb, snap(b.left + 0.5), snap(yb + bar_h)))
        vss = sides[0].c2.nets["M"] if sides[0].c2.nets["M"] in VSS else sides[0].c2.nets["P"]
        xv = snap((a.right + b.left) / 2)
        pad = g.tower(cv, "m3", "m5", g.sq(xv, snap(yb + bar_h / 2), min(dw, b.left - a.right - 1.0)))
        self.lower.append(g.Pin("VSS" if vss in VSS else vss, pad))
        return reach

    def _track_order(self, nets: set[str]) -> list[str]:
        """Bottom to top: quiet nets (supplies, bias), the tails' drains, the core drains, IREF, then at
        the top, next to the ring (shortest verticals), the core sources with VTUNE between them
        (~1 MHz/fF on the sources; the two halves' sources never side by side)."""
        (sa, sb) = self.r.sides
        src = [sa.core.nets["S"], sb.core.nets["S"]]
        drn = [sa.core.nets["D"], sb.core.nets["D"]]
        tails = [s.tail.nets["D"] for s in (sa, sb) if s.tail]
        top = [src[0]] + (["VTUNE"] if "VTUNE" in nets else []) + [src[1]]
        mid = tails + drn + [n for n in ("IREF",) if n in nets]
        quiet = sorted(nets - set(top) - set(mid) - {"VSS"})
        # VSS lowest: its pins below the channel (C2 bar) and the supply tap above never share a column span
        return [n for n in ["VSS"] + quiet + mid + top if n in nets]
