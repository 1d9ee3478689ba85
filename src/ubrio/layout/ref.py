"""`ubrio ref lab5`: the layout flow's figures and the post-layout lab-3 rows, judged against
labs/lab5_layout/cace/vco_layout.yaml (points) and lab 3's own datasheet (post-layout limits)."""
from __future__ import annotations

import time
from pathlib import Path

import yaml

from ubrio import datasheet, env, judge, runner, spec
from ubrio.layout import flow, post

SHEET = env.REPO / "labs" / "lab5_layout" / "cace" / "vco_layout.yaml"
NETLISTS = {"rc": "vco_pex.spice", "lumped": "vco_pex_c.spice"}


def load_sheet(path: Path = SHEET) -> tuple[datasheet.Datasheet, dict]:
    """The lab-5 sheet as a Datasheet (for judge.table/points) and {param: tool entry}."""
    data = yaml.safe_load(path.read_text())
    params, tools = [], {}
    for name, p in data["parameters"].items():
        limits = datasheet._limits(name, p.get("spec"), p)
        params.append(datasheet.Parameter(name=name, display=p.get("display", name), template="",
                                          variables=[], limits=limits, conditions={},
                                          points=float(p.get("points", 0))))
        tools[name] = p["tool"]
    return datasheet.Datasheet(path, data["name"], data.get("description", ""), [], params), tools


def points() -> float:
    ds, _ = load_sheet()
    return sum(p.points for p in ds.parameters)


def _physical(param: datasheet.Parameter, value: float, rows) -> list[judge.Verdict]:
    out = []
    for lim in param.limits:
        errs = [why] if (why := spec.drift(lim, rows)) else []
        ok = not errs and (lim.minimum is None or value >= lim.minimum) and \
            (lim.maximum is None or value <= lim.maximum)
        brief = rows[lim.spec_row].brief if lim.spec_row in rows else ""
        out.append(judge.Verdict(param.name, lim, value, value, value, 1, errs, ok, brief, {"layout": (value, value)}))
    return out


def ref(args) -> tuple[bool, float, float, str]:
    env.require("klayout", "magic", "xschem", "ngspice")
    ds, tools = load_sheet()
    rows = spec.load()
    out = flow.out_dir()
    netlist, source = flow.source_netlist(None, out)
    t0 = time.monotonic()
    res = flow.run_checks(netlist, out, source)
    figures = {"drc_errors": float(res.drc_errors), "lvs_match": float(res.lvs_match),
               "ring_ok": float(res.ring_ok), "area_mm2": res.area_mm2}
    verdicts = []
    for p in ds.parameters:
        if "layout" in tools[p.name]:
            verdicts += _physical(p, figures[tools[p.name]["layout"]], rows)
    t_layout = time.monotonic() - t0
    # post-layout: group lab-3 parameters by netlist and by extra condition overrides
    lab3 = datasheet.load(post.LAB3_SHEET)
    corners = args.corners.split(",") if getattr(args, "corners", None) else ["typ", "ff", "ss"]
    only = getattr(args, "only", None)
    jobs = getattr(args, "jobs", None) or 2
    timeout = max(getattr(args, "timeout", 0) or 0, 1800.0)
    groups: dict[tuple, list[tuple[str, str]]] = {}
    for p in ds.parameters:
        t = tools[p.name].get("postlayout")
        if not t or (only and p.name not in only and t["parameter"] not in only):
            continue
        extra = t.get("set") or {}
        key = (t.get("netlist", "rc"), yaml.safe_dump(extra))
        groups.setdefault(key, []).append((p.name, t["parameter"]))
    t1 = time.monotonic()
    for (kind, extra_text), members in groups.items():
        extra = yaml.safe_load(extra_text) or {}
        ov = {k: list(v) for k, v in extra.items()}
        if not extra:
            ov["corner"] = corners         # mc keeps its own corner (mc)
        lab3_rows = [m[1] for m in members]
        tag = f"post_{kind}_{'_'.join(lab3_rows)}"
        # the full RC netlist (~3000 R) runs ~10x slower than the lumped one: a longer ceiling
        results = runner.run_datasheet(post.LAB3_SHEET, out_dir=out / "post" / tag, overrides=ov,
                                       only=lab3_rows, jobs=jobs, timeout=timeout * (2 if kind == "rc" else 1),
                                       dut_netlist=out / NETLISTS[kind])
        for v in judge.judge(lab3, results):
            name = next(m[0] for m in members if m[1] == v.parameter)
            v.parameter = name
            verdicts.append(v)
    t_post = time.monotonic() - t1
    pts = judge.points(ds, verdicts)
    earned, possible = sum(e for e, _ in pts.values()), sum(p for _, p in pts.values())
    passed = bool(verdicts) and all(v.passed for v in verdicts)
    text = judge.table(ds, verdicts) + (
        f"\nsource {source}; layout checks {t_layout:.0f} s, post-layout benches {t_post:.0f} s "
        f"(lab-3 limits, netlists in {out})")
    return passed, earned, possible, text
