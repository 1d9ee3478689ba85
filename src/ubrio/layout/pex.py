"""Magic RC extraction of the VCO core, with the kit inductor re-attached as our pi model.

Magic treats the kit inductor as non-electrical: the spiral would extract as ONE net (LA shorted
to LB through TopMetal). So the spiral cell is removed before extraction; its port extensions and
via stacks stay (they are ordinary metal), and the inductor model (models/ubrio_inductor.lib,
subckt inductor3 / inductor) is connected at the nets of its ports in the wrapper subckt `vco`.

Every routed net is labelled (on the extraction copy only) so the core subckt exposes the
inductor's port nets by name. The LVS netlist carries no `rfmode`; the extracted MOS whose
schematic device has rfmode=1 (read from the simulation netlist) get it back: the layout draws
the same ng=1 fingers, rfmode only selects the model's gate/bulk network.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ubrio import env
from ubrio.layout.netlist import Block, Device, value_si

RC_TCL = """gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
port makeall
extract all
{resist}ext2spice lvs
ext2spice cthresh 0
ext2spice extresist {on}
ext2spice -o {out}
quit -noprompt
"""


@dataclass
class PexResult:
    spice: Path
    n_res: int
    n_cap: int
    n_dev: int
    seconds: float


def core_gds(gds: Path, top: str, out: Path, labels: dict[str, tuple] | None = None) -> Path:
    """The layout without the spiral cell, flattened (Magic then reads every PCell's shapes).
    labels: net -> ((layer, datatype), x_um, y_um) text added so the net becomes a named port."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    for inst in list(cell.each_inst()):
        if inst.cell.name.startswith("inductor"):
            inst.delete()
    cell.flatten(-1, True)
    for net, (ld, x, y) in (labels or {}).items():
        cell.shapes(ly.layer(*ld)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def magic_extract(gds: Path, top: str, run_dir: Path, resist: bool = True) -> Path:
    """resist=False: lumped nets (C only), for the fast corner sweeps."""
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}_core_{'rc' if resist else 'c'}.spice"
    (run_dir / "rc.tcl").write_text(RC_TCL.format(
        gds=gds.resolve(), top=top, out=out.name, on="on" if resist else "off",
        resist="extresist tolerance 1\nextresist all\n" if resist else ""))
    rc = env.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    proc = subprocess.run([env.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "rc.tcl"],
                          cwd=run_dir, env=env.tool_env(), capture_output=True, text=True, timeout=300)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists() or ".subckt" not in out.read_text():
        raise RuntimeError(f"Magic wrote no netlist; see {run_dir / 'magic.log'}")
    return out


def _inductor_pins(lib: Path | None, kind: str) -> list[str]:
    """Pin names of our model subckt (read from the lib when it exists; the kit symbol order else)."""
    name = "inductor3" if kind == "inductor3" else "inductor"
    if lib and lib.exists():
        m = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", lib.read_text(), re.I | re.M)
        if m:
            return [t for t in m[1].split() if "=" not in t]
    return ["LA", "LC", "LB", "B"] if kind == "inductor3" else ["LA", "LB", "B"]


def _model_line(ind: Device, pins: list[str]) -> str:
    alias = {"P": "LA", "M": "LB", "PLUS": "LA", "MINUS": "LB", "SUB": "B", "BULK": "B"}
    nets = []
    for p in pins:
        key = alias.get(p.upper(), p.upper())
        if key not in ind.nets:
            raise ValueError(f"inductor model pin {p} has no counterpart in {ind.nets}")
        net = ind.nets[key]
        nets.append("VSS" if net == "sub!" else net)   # the guard ring ties the substrate to VSS
    name = "inductor3" if ind.kind == "inductor3" else "inductor"
    p = ind.params
    return (f"X{ind.name} {' '.join(nets)} {name} w={p['w'] * 1e6:g}u s={p['s'] * 1e6:g}u "
            f"d={p['d'] * 1e6:g}u nr_r={int(round(p['nr_r']))}")


def rf_devices(sim_netlist: Path | None) -> set[str]:
    """Names (without the X prefix) of the schematic's instances with rfmode=1."""
    if not sim_netlist:
        return set()
    return {line.split()[0][1:] for line in Path(sim_netlist).read_text().splitlines()
            if line.upper().startswith("X") and re.search(r"\brfmode\s*=\s*1\b", line)}


def _base(node: str) -> str:
    return node.split(".t")[0] if re.search(r"\.t\d+$", node) else node


def add_rfmode(text: str, block: Block, rf: set[str]) -> tuple[str, int]:
    """rfmode=1 on every extracted MOS whose schematic device (same gate net, same {D,S} nets, same l)
    has rfmode=1. A MOS matching no schematic device stops the flow."""
    if not rf:
        return text, 0
    sch = []
    for d in block.of_kind("nmos"):
        sch.append((d.nets["G"], frozenset((d.nets["D"], d.nets["S"])), round(d.params["l"] * 1e9),
                    d.name[1:] in rf or d.name in rf))
    out, n = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("X") and "sg13_lv_nmos" in f:
            i = f.index("sg13_lv_nmos")
            dd, gg, ss = (_base(t) for t in f[1:4])
            lm = re.search(r"\bl=([\d.]+)u", line)
            l_nm = round(float(lm[1]) * 1e3) if lm else None
            hit = [r for g_, ds, l_, r in sch if g_ == gg and ds == frozenset((dd, ss)) and l_ == l_nm]
            if not hit:  # a faulty layout may short nets: fall back to gate net and l
                hit = [r for g_, ds, l_, r in sch if g_ == gg and l_ == l_nm]
            if not hit:
                raise RuntimeError(f"extracted MOS matches no schematic device (nets/l): {line}")
            if any(hit):
                line += " rfmode=1"
                n += 1
        out.append(line)
    return "\n".join(out) + "\n", n


def merge_parallel(text: str) -> tuple[str, int]:
    """Lumped netlist: MOS fingers with the same four nets, w, l and rfmode become one instance
    with m = count (ad/as/pd/ps averaged over the group: the edge fingers differ slightly).
    Exact for the lumped nets except that averaging; it makes the corner sweeps ~10x faster."""
    lines = text.splitlines()
    groups: dict[tuple, list[int]] = {}
    for i, line in enumerate(lines):
        f = line.split()
        if f and f[0].startswith("X") and "sg13_lv_nmos" in f:
            k = f.index("sg13_lv_nmos")
            kv = dict(t.split("=", 1) for t in f[k + 1:] if "=" in t)
            key = (tuple(f[1:k]), kv.get("w"), kv.get("l"), kv.get("rfmode"))
            groups.setdefault(key, []).append(i)
    drop, merged = set(), []
    for (nets, w, l, rf), idx in groups.items():
        drop.update(idx)
        geo = []
        for g, scale, unit in (("ad", 1e12, "p"), ("as", 1e12, "p"), ("pd", 1e6, "u"), ("ps", 1e6, "u")):
            vals = [value_si(dict(t.split("=", 1) for t in lines[i].split() if "=" in t)[g]) for i in idx]
            geo.append(f"{g}={sum(vals) / len(vals) * scale:.4g}{unit}")
        extra = " ".join(geo)
        merged.append(f"XM{len(merged)} {' '.join(nets)} sg13_lv_nmos w={w} l={l} {extra} m={len(idx)}"
                      + (f" rfmode={rf}" if rf else ""))
    kept = [l for i, l in enumerate(lines) if i not in drop]
    end = max(i for i, l in enumerate(kept) if l.lower().startswith(".ends"))
    return "\n".join(kept[:end] + merged + kept[end:]) + "\n", len(drop) - len(merged)


def _farads(text: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([fpnu]?)", text)
    return float(m[1]) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m[2]]


def _net_of(node: str) -> str:
    """Net of an extresist node name: gp.t2 / gp.n14 -> gp."""
    return re.sub(r"\.[tn]\d+$", "", node)


def undo_extresist_coupling(text: str, ground: str = "VSS") -> tuple[str, float]:
    """Magic's extresist re-adds each net's coupling capacitance to ground: measured on two parallel
    Metal3 strips (60 x 1 um, 1 um apart), lumped A-sub 2.95 fF and A-B 2.35 fF, extresist A-sub 5.30 fF
    (= 2.95 + 2.35) with A-B still 2.35 fF. Per net, its caps to `ground` are scaled down by the sum of
    its coupling caps to the other nets (distribution kept; the totals then equal the lumped
    extraction's). Returns the text and the capacitance removed (F)."""
    lines = text.splitlines()
    caps = []
    for i, line in enumerate(lines):
        if line.startswith("C"):
            f = line.split()
            caps.append((i, f, _net_of(f[1]), _net_of(f[2]), _farads(f[3])))
    coup: dict[str, float] = {}
    gnd: dict[str, float] = {}
    for _, _, a, b, c in caps:
        if a == b:
            continue
        if ground in (a, b):
            n = b if a == ground else a
            gnd[n] = gnd.get(n, 0.0) + c
        else:
            coup[a] = coup.get(a, 0.0) + c
            coup[b] = coup.get(b, 0.0) + c
    scale = {n: max(0.0, g - coup.get(n, 0.0)) / g for n, g in gnd.items() if g > 0}
    removed = 0.0
    for i, f, a, b, c in caps:
        if a != b and ground in (a, b):
            n = b if a == ground else a
            new = c * scale[n]
            removed += c - new
            f[3] = f"{new:.6g}"
            lines[i] = " ".join(f)
    return "\n".join(lines) + "\n", removed


def eliminate_floating(text: str, ports: list[str]) -> tuple[str, int, float]:
    """Remove nodes reached only by capacitors (Magic names the rppd body and floating dummy poly as
    such nodes; ngspice finds no DC path and stops). Star-mesh elimination: a node with caps C_i to
    nets N_i is replaced by C_i*C_j/sum(C) between each pair, which is exact for an uncharged
    capacitive node. Returns (text, nodes removed, their total capacitance in F)."""
    lines = text.splitlines()
    graph: dict[str, dict[str, float]] = {}
    cap_lines: set[int] = set()
    other: set[str] = set(ports)
    for i, line in enumerate(lines):
        f = line.split()
        if not f or f[0].startswith((".", "*")):
            continue
        if f[0][0] == "C" and len(f) >= 4:
            cap_lines.add(i)
            c = _farads(f[3])
            for x, y in ((f[1], f[2]), (f[2], f[1])):
                graph.setdefault(x, {})
                graph[x][y] = graph[x].get(y, 0.0) + c
        else:
            other.update(t for t in f[1:] if "=" not in t)
    floating = [n for n in graph if n not in other]
    c_tot = sum(sum(graph[n].values()) for n in floating)
    for node in floating:
        edges = graph.pop(node)
        total = sum(edges.values())
        for x in edges:
            graph[x].pop(node, None)
        names = list(edges) if total > 0 else []
        for ia, na in enumerate(names):
            for nb in names[ia + 1:]:
                c = edges[na] * edges[nb] / total
                graph[na][nb] = graph[na].get(nb, 0.0) + c
                graph[nb][na] = graph[nb].get(na, 0.0) + c
    if not floating:
        return text, 0, 0.0
    new, seen = [], set()
    for x, ys in graph.items():
        for y, c in ys.items():
            if (y, x) in seen or x == y:
                continue
            seen.add((x, y))
            new.append(f"C{len(new)} {x} {y} {c:.6g}")
    kept = [l for i, l in enumerate(lines) if i not in cap_lines]
    end = max(i for i, l in enumerate(kept) if l.lower().startswith(".ends"))
    return "\n".join(kept[:end] + new + kept[end:]) + "\n", len(floating), c_tot


def _equiv(run_dir: Path, pin: str, ports: list[str]) -> str | None:
    for ext in run_dir.glob("*.ext"):
        for a, b in re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', ext.read_text(), re.M):
            if pin in (a, b):
                other = b if a == pin else a
                if other in ports:
                    return other
    return None


def wrap(core_spice: Path, block: Block, out: Path, lib: Path | None,
         rf: set[str] | None = None, merge: bool = False) -> Path:
    """Write subckt `vco` (same pins as the block) = extracted core + inductor model."""
    text = core_spice.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M)
    core_name, core_pins = m[1], m[2].split()
    missing = set(block.pins) - set(core_pins)
    aliases = []
    for pin in sorted(missing):
        # Magic merges two labelled ports that the layout shorts (`equiv "A" "B"` in the .ext):
        # the block pin is then the same net as another port; say so with a net alias
        eq = _equiv(core_spice.parent, pin, core_pins)
        if eq is None:
            raise RuntimeError(f"extracted core lacks port {pin}")
        aliases.append(f"Valias_{pin} {pin} {eq} 0   $ extracted: {pin} is the same net as {eq} (short)")
        print(f"warning: extraction: block pin {pin} is shorted to {eq}")
    text = re.sub(rf"\b{re.escape(core_name)}\b", f"{block.name}_core_rc", text)
    text, n_rf = add_rfmode(text, block, rf or set())
    c_dbl = 0.0
    if not merge:      # the RC variant (extresist): coupling C counted twice, see undo_extresist_coupling
        text, c_dbl = undo_extresist_coupling(text, "VSS")
    text, n_fl, c_fl = eliminate_floating(text, core_pins)
    n_merged = 0
    if merge:
        text, n_merged = merge_parallel(text)
    ind = (block.of_kind("inductor3") + block.of_kind("inductor2"))[0]
    ind_nets = {("VSS" if n == "sub!" else n) for n in ind.nets.values()}
    if ind_nets - set(core_pins):
        raise RuntimeError(f"extracted core lacks the inductor port nets {sorted(ind_nets - set(core_pins))}: "
                           "the model would float")
    lines = [
        f"* {block.name} post-layout netlist (generated by ubrio.layout.pex; build product).",
        "* Core: Magic RC extraction (extresist, cthresh 0) of the layout WITHOUT the spiral:",
        "* Magic sees the kit inductor as one net, so the spiral is removed before extraction and",
        f"* our pi model ({ind.kind}, models/ubrio_inductor.lib) is attached at the nets of its ports.",
        "* The bench includes models/ubrio_inductor.lib and the kit model sections.",
        f"* {n_fl} capacitor-only nodes (rppd bodies, dummy poly; {c_fl * 1e15:.2f} fF in all) removed by"
        " star-mesh elimination (exact for an uncharged node).",
        *([f"* LUMPED variant: no wire R (extresist off); {n_merged} parallel MOS fingers folded into m=",
            "* (same nets/w/l/rfmode, ad/as/pd/ps averaged). The full RC netlist is vco_pex.spice."]
          if merge else []),
        f"* rfmode=1 restored on {n_rf} extracted MOS fingers (schematic devices with rfmode=1).",
        *([f"* extresist puts each net's coupling C to ground a second time: {c_dbl * 1e15:.1f} fF taken back",
           "* (caps to VSS scaled per net by its coupling total; pex.undo_extresist_coupling)."] if not merge else []),
        "",
        text.strip(),
        "",
        f".subckt {block.name} {' '.join(block.pins)}",
        f"Xcore {' '.join(core_pins)} {block.name}_core_rc",
        _model_line(ind, _inductor_pins(lib, ind.kind)),
        *aliases,
        f".ends {block.name}",
        "",
    ]
    out.write_text("\n".join(lines))
    return out


def extract(gds: Path, block: Block, run_dir: Path, out: Path, labels: dict | None = None,
            sim_netlist: Path | None = None, resist: bool = True) -> PexResult:
    """resist=False: lumped C-only extraction with parallel fingers folded (fast corner sweeps)."""
    t0 = time.monotonic()
    core = core_gds(gds, block.name, run_dir / f"{block.name}_core.gds", labels)
    rc = magic_extract(core, block.name, run_dir, resist)
    wrap(rc, block, out, env.REPO / "models" / "ubrio_inductor.lib", rf_devices(sim_netlist),
         merge=not resist)
    body = rc.read_text().splitlines()
    return PexResult(out, sum(l.startswith("R") for l in body), sum(l.startswith("C") for l in body),
                     sum(l.startswith("X") for l in body), time.monotonic() - t0)


def net_caps(text: str) -> dict[str, dict[str, float]]:
    """Extracted C between nets (F) of a pex netlist's core subckt: {net: {other net: C}} (extresist
    node names gp.t2 / gp.n14 folded into their net)."""
    core = text.split(".subckt vco VDD")[0]
    out: dict[str, dict[str, float]] = {}
    for line in core.splitlines():
        if line.startswith("C"):
            f = line.split()
            a, b, c = _net_of(f[1]), _net_of(f[2]), _farads(f[3])
            if a == b:
                continue
            out.setdefault(a, {})[b] = out.get(a, {}).get(b, 0.0) + c
            out.setdefault(b, {})[a] = out.get(b, {}).get(a, 0.0) + c
    return out


if __name__ == "__main__":   # python -m ubrio.layout.pex NETLIST [NET ...]: extracted C per net
    import sys
    caps = net_caps(Path(sys.argv[1]).read_text())
    for net in sys.argv[2:] or sorted(caps):
        row = sorted(caps.get(net, {}).items(), key=lambda kv: -kv[1])
        print(f"{net:6s} {sum(c for _, c in row) * 1e15:6.1f} fF: "
              + ", ".join(f"{k} {c * 1e15:.1f}" for k, c in row[:6]))
