"""Lab-5 layout rule: the substrate guard ring is ONE closed ptap ring and every MOS device
(gate = GatPoly over Activ) lies inside its hole.

KLayout Python (klayout.db only). Runs in the KLayout binary or in Python with the klayout module:
    klayout -b -r guard_ring.py -rd gds=build/lab5/vco.gds -rd top=vco
    python guard_ring.py build/lab5/vco.gds vco
Exit code 0 = pass, 1 = fail; one line 'ring_ok=<0|1> ...' on stdout.
Layer numbers are read from the kit DRC deck's layer table under $PDK_ROOT.
"""
import os
import re
import sys

import klayout.db as db


def kit_layers():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "layers_def.drc")
    text = open(path).read()
    return {m[0]: (int(m[1]), int(m[2]))
            for m in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}


def check(gds, top):
    """Returns (ok, facts: dict, problems: list[str])."""
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        return False, {}, [f"no cell {top} in {gds}"]
    lay = kit_layers()

    def reg(name):
        return db.Region(cell.begin_shapes_rec(ly.layer(*lay[name]))).merged()

    activ, psd, poly = reg("activ_drw"), reg("psd_drw"), reg("gatpoly_drw")
    nwell, cont, m1 = reg("nwell_drw"), reg("cont_drw"), reg("metal1_drw")
    ptap = (activ & psd) - nwell                    # substrate tie diffusion
    nact = activ - psd - nwell                      # N+ diffusion in the p-substrate
    gates = (poly & nact).merged()                  # every NMOS channel
    problems = []
    rings = [p for p in ptap.each() if p.holes() > 0]
    facts = {"ptap_polygons": ptap.count(), "rings": len(rings), "gates": gates.count()}
    if len(rings) != 1:
        problems.append(f"expected one closed ptap ring, found {len(rings)}")
        return False, facts, problems
    ring = rings[0]
    if ring.holes() != 1:
        problems.append(f"the ring has {ring.holes()} holes, expected 1")
    hole = db.Region(db.Polygon([p for p in ring.each_point_hole(0)]))
    outside = gates - hole
    facts["gates_outside"] = outside.count()
    if gates.is_empty():
        problems.append("no MOS gate found")
    if not outside.is_empty():
        b = outside.bbox()
        problems.append(f"{outside.count()} gate area(s) outside the ring, e.g. near "
                        f"({b.left * ly.dbu:.2f}, {b.bottom * ly.dbu:.2f}) um")
    # the ring must be tied: contacts along it and a closed Metal1 ring over it
    ring_r = db.Region(ring)
    n_cont = (cont & ring_r).count()
    facts["ring_contacts"] = n_cont
    if n_cont == 0:
        problems.append("ring has no contacts")
    m1_ring = [p for p in (m1 & ring_r).merged().each() if p.holes() > 0]
    facts["m1_closed"] = int(len(m1_ring) == 1)
    if len(m1_ring) != 1:
        problems.append("Metal1 over the ring is not one closed loop")
    # clearance of devices to the ring (N+ active to ring active)
    inner_act = nact & hole
    if not inner_act.is_empty():
        d = inner_act.separation_check(ring_r, 100000)
        facts["min_clearance_um"] = round(min((e.distance() for e in d.each()), default=0) * ly.dbu, 3) \
            if d.count() else None
    return not problems, facts, problems


def main(gds, top):
    ok, facts, problems = check(gds, top)
    print(f"ring_ok={int(ok)} " + " ".join(f"{k}={v}" for k, v in facts.items()))
    for p in problems:
        print("FAIL: " + p)
    return 0 if ok else 1


if __name__ == "__main__":
    if "gds" in globals():          # klayout -r with -rd gds=... -rd top=...
        sys.exit(main(gds, globals().get("top", "vco")))  # noqa: F821
    sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "vco"))
