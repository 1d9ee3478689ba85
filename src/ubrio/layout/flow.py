"""Lab-5 flow: netlist -> GDS -> DRC, LVS, guard-ring rule, Magic RC extraction, area.

    python -m ubrio.layout.flow gds     [--netlist F] [--out DIR]
    python -m ubrio.layout.flow checks  [--netlist F] [--out DIR]

The device list and sizes come from the block's xschem LVS netlist (labs/lab3_vco/xschem/vco.sch,
netlisted with lvs_netlist=1); while that schematic does not exist, from tests/cases/lab5_vco_stub.cir.
"""
from __future__ import annotations

import argparse
import importlib.util
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ubrio import env
from ubrio.layout import checks, pex, vco
from ubrio.layout.netlist import read_block

AREA_LIMIT_MM2 = 0.25
SCH = env.REPO / "labs" / "lab3_vco" / "xschem" / "vco.sch"
STUB = env.REPO / "tests" / "cases" / "lab5_vco_stub.cir"
RING_RULE = env.REPO / "labs" / "lab5_layout" / "rules" / "guard_ring.py"


def out_dir() -> Path:
    d = env.build_dir() / "lab5"
    d.mkdir(parents=True, exist_ok=True)
    return d


def lvs_netlist(sch: Path, out: Path, lvs: bool = True) -> Path:
    """xschem LVS netlist (CDL style) of a block schematic; lvs=False: the simulation netlist
    (it keeps rfmode, which the LVS netlist drops)."""
    env.require("xschem")
    out.mkdir(parents=True, exist_ok=True)
    cmd = [env.tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(env.xschemrc()),
           *(["--tcl", "set lvs_netlist 1"] if lvs else []), "-o", str(out), str(sch)]
    proc = subprocess.run(cmd, env=env.tool_env(), capture_output=True, text=True, timeout=120)
    net = out / (sch.stem + ".spice")
    if not net.exists():
        raise RuntimeError(f"xschem wrote no netlist for {sch}:\n{proc.stdout}{proc.stderr}")
    return net


def source_netlist(explicit: Path | None, out: Path) -> tuple[Path, str]:
    if explicit:
        return explicit.resolve(), explicit.name
    if SCH.exists():
        return lvs_netlist(SCH, out / "netlist"), "vco.sch"
    return STUB, "stub"


def sim_netlist(netlist: Path, out: Path) -> Path | None:
    """The simulation netlist next to an LVS netlist made from vco.sch (None for other sources)."""
    if SCH.exists() and netlist.parent == (out / "netlist").resolve():
        return lvs_netlist(SCH, out / "netlist_sim", lvs=False)
    return None


def pex_labels(lay: vco.VcoLayout) -> dict[str, tuple]:
    """A label per routed net at its M2 track (extraction copy only): nets come out by name."""
    from ubrio.layout import geometry, kit
    ld = kit.text_layer(geometry.L["m2"])
    out = {net: (ld, t.left + 0.5, t.center().y) for net, t in lay.tracks.items()}
    for net, (key, x, y) in lay.labels.items():      # tank nets: wired outside the channel
        out.setdefault(net, (kit.text_layer(geometry.L[key]), x, y))
    return out


def lvs_reference(netlist: Path, out: Path) -> Path:
    """The netlist LVS compares against. The layout ties the substrate to VSS through the guard
    ring, so a schematic that leaves bulks/bodies on the kit global `sub!` is compared with
    `sub!` named VSS (a statement about the design, printed, not a relaxation of the check)."""
    text = netlist.read_text()
    if "sub!" not in text:
        return netlist
    ref = out / "netlist" / (netlist.stem + "_lvs_ref.cir")
    ref.parent.mkdir(parents=True, exist_ok=True)
    ref.write_text("* generated: sub! = VSS (substrate tied to VSS by the guard ring)\n"
                   + text.replace("sub!", "VSS"))
    print(f"note: {netlist.name} uses sub!; LVS compares against {ref} (sub! tied to VSS by the ring)")
    return ref


def ring_check(gds: Path, top: str) -> tuple[bool, dict, list[str]]:
    spec = importlib.util.spec_from_file_location("guard_ring", RING_RULE)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.check(str(gds), top)


@dataclass
class Results:
    drc_errors: int
    lvs_match: bool
    ring_ok: bool
    area_mm2: float
    source: str

    def line(self) -> str:
        return (f"drc_errors={self.drc_errors} lvs_match={int(self.lvs_match)} "
                f"ring_ok={int(self.ring_ok)} area_mm2={self.area_mm2:.4f} source={self.source}")


def make_gds(netlist: Path, out: Path, opt: vco.Options = vco.Options(), name: str = "vco.gds"):
    return vco.write_gds(netlist, out / name, opt)


def run_checks(netlist: Path, out: Path, source: str, gds_name: str = "vco.gds",
               opt: vco.Options = vco.Options(), do_pex: bool = True) -> Results:
    times = {}
    t = time.monotonic()
    lay = make_gds(netlist, out, opt, gds_name)
    gds = out / gds_name
    times["gds"] = time.monotonic() - t
    stem = Path(gds_name).stem
    drc = checks.run_drc(gds, "vco", out / f"{stem}_drc")
    times["drc"] = drc.seconds
    lvs = checks.run_lvs(gds, lvs_reference(netlist, out), "vco", out / f"{stem}_lvs")
    times["lvs"] = lvs.seconds
    t = time.monotonic()
    ring_ok, facts, problems = ring_check(gds, "vco")
    times["ring"] = time.monotonic() - t
    res = Results(drc.errors, lvs.match, ring_ok, lay.area_mm2(), source)
    print(f"DRC: {drc.errors} errors {drc.by_rule or ''} ({drc.seconds:.1f} s, {drc.report})")
    print(f"LVS: {'match' if lvs.match else 'MISMATCH'} ({lvs.seconds:.1f} s, {lvs.log})")
    print(f"guard ring: {'pass' if ring_ok else 'FAIL'} {facts} {problems}")
    b = lay.bbox
    print(f"area: {b.width():.1f} x {b.height():.1f} um = {res.area_mm2:.4f} mm2 "
          f"(limit {AREA_LIMIT_MM2} mm2, inductor included)")
    if do_pex:
        p = pex.extract(gds, lay.block, out / f"{stem}_pex", out / f"{stem}_pex.spice",
                        pex_labels(lay), sim_netlist(netlist, out))
        times["pex"] = p.seconds
        print(f"PEX: {p.n_dev} devices, {p.n_res} R, {p.n_cap} C -> {p.spice} ({p.seconds:.1f} s)")
        c = pex.extract(gds, lay.block, out / f"{stem}_pexc", out / f"{stem}_pex_c.spice",
                        pex_labels(lay), sim_netlist(netlist, out), resist=False)
        print(f"PEX lumped (C only, fingers folded): {c.n_cap} C -> {c.spice} ({c.seconds:.1f} s)")
    print("times [s]: " + " ".join(f"{k}={v:.1f}" for k, v in times.items()))
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ubrio.layout.flow")
    ap.add_argument("what", choices=["gds", "checks"])
    ap.add_argument("--netlist", type=Path)
    a = ap.parse_args(argv)
    out = out_dir()
    netlist, source = source_netlist(a.netlist, out)
    print(f"netlist: {netlist} ({source})")
    if a.what == "gds":
        lay = make_gds(netlist, out)
        print(f"wrote {out / 'vco.gds'}: {lay.area_mm2():.4f} mm2")
        return 0
    res = run_checks(netlist, out, source)
    (out / "results.txt").write_text(res.line() + "\n")
    print(res.line())
    ok = res.drc_errors == 0 and res.lvs_match and res.ring_ok and res.area_mm2 <= AREA_LIMIT_MM2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
