"""Benchmark (not a test): grading throughput and our runner against CACE, written into docs/grading.md.

    PDK_ROOT=/opt/pdk .venv/bin/python tools/bench_grade.py [--teams 16] [--lab tests/cases/tiny_rc]
    PDK_ROOT=/opt/pdk .venv/bin/python tools/bench_grade.py --lab lab3 --only current startup --corners typ --teams 4

--only / --corners reduce the datasheet itself (a copy of the lab folder whose YAML keeps only those parameters
and corners), so `ubrio check`, `ubrio grade`, our runner and CACE all run the same reduced datasheet.

1. `ubrio grade` of N copies of a good team vs N x one `ubrio check` of that team (parallel efficiency).
2. The same datasheet through CACE (`cace <sheet> -s schematic`, via ubrio.cace_bridge) vs our runner.
"""
from __future__ import annotations

import argparse
import os
import yaml
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

from ubrio import cace_bridge, datasheet, env, grade, judge, runner  # noqa: E402

DOC = REPO / "docs" / "grading.md"


def wall(fn) -> tuple[float, object]:
    t0 = time.perf_counter()
    out = fn()
    return time.perf_counter() - t0, out


def reduced_lab(lab_folder: Path, dest: Path, only: list[str] | None, corners: list[str] | None) -> Path:
    """Copy of the lab folder whose datasheet(s) keep only `only` parameters and `corners`."""
    dest = dest / lab_folder.name
    shutil.copytree(lab_folder, dest, ignore=shutil.ignore_patterns("runs", "netlist", "plots", "__pycache__"))
    for sheet in (dest / "cace").glob("*.yaml"):
        data = yaml.safe_load(sheet.read_text())
        if only:
            missing = set(only) - set(data["parameters"])
            if missing:
                raise SystemExit(f"{sheet.name} has no parameter(s) {', '.join(sorted(missing))}")
            data["parameters"] = {k: v for k, v in data["parameters"].items() if k in only}
        if corners:
            for conds in [data.get("default_conditions") or {}] + [p.get("conditions") or {}
                                                                  for p in data["parameters"].values()]:
                if "corner" in conds and "enumerate" in conds["corner"]:
                    conds["corner"]["enumerate"] = list(corners)
        sheet.write_text(yaml.safe_dump(data, sort_keys=False))
    return dest


def one_check(lab: str, team: Path) -> float:
    t, proc = wall(lambda: subprocess.run([str(REPO / ".venv" / "bin" / "ubrio"), "check", lab, str(team)],
                                          capture_output=True, text=True))
    if proc.returncode != 0:
        raise SystemExit(f"reference team does not pass `ubrio check`:\n{proc.stdout[-1500:]}")
    return t


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--lab", default=str(REPO / "tests" / "cases" / "tiny_rc"), help="lab key or lab folder")
    p.add_argument("--teams", type=int, default=16)
    p.add_argument("--repeat", type=int, default=3, help="repeats of the single check / runner (median)")
    p.add_argument("--cace-timeout", type=float, default=600, help="seconds before CACE is given up")
    p.add_argument("--only", nargs="+", metavar="PARAM", help="reduce the datasheet to these parameters")
    p.add_argument("--corners", help="reduce the datasheet's corners, e.g. typ")
    p.add_argument("--no-doc", action="store_true")
    a = p.parse_args()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    lab = grade.resolve_lab(a.lab)
    name, lab_arg = lab.name, a.lab
    cores = env.cores()
    load0 = os.getloadavg()[0]
    work = Path(tempfile.mkdtemp(prefix="bench-grade-"))
    os.environ["UBRIO_BUILD"] = str(work / "build")
    try:
        if a.only or a.corners:
            lab_arg = str(reduced_lab(lab.folder, work / "lab", a.only, a.corners.split(",") if a.corners else None))
            lab = grade.resolve_lab(lab_arg)
        sheet = lab.datasheets()[0]
        team = work / "team"
        shutil.copytree(lab.folder / "xschem", team)
        checks = sorted(one_check(lab_arg, team) for _ in range(a.repeat))
        t_check = checks[len(checks) // 2]
        klass = work / "class"
        for i in range(a.teams):
            shutil.copytree(team, klass / f"team{i:03d}")
        t_grade, (results, out) = wall(lambda: grade.grade_all(lab, klass, out=work / "g.csv", progress=False))
        full = sum(r.total >= r.possible > 0 for r in results)
        speedup = a.teams * t_check / t_grade

        ours = []
        for i in range(a.repeat):
            t, res = wall(lambda: runner.run_datasheet(sheet, out_dir=work / f"runs{i}"))
            ours.append(t)
        ds = datasheet.load(sheet)
        verdicts = judge.judge(ds, res)
        t_ours = sorted(ours)[len(ours) // 2]
        t0 = time.perf_counter()
        try:
            cace_rows, cace_note = cace_bridge.run(sheet, work / "cace", timeout=a.cace_timeout), ""
        except (cace_bridge.CaceError, subprocess.TimeoutExpired) as exc:
            cace_rows = {}
            cace_note = (f"did not finish within {a.cace_timeout:.0f} s" if isinstance(exc, subprocess.TimeoutExpired)
                         else f"failed: {str(exc)[:200]}")
        t_cace = time.perf_counter() - t0
        agree = []
        for v in verdicts:
            row = cace_rows.get(v.limit.name)
            if row and v.worst_min is not None and row["min"] is not None:
                agree.append(f"{v.limit.name}: ours {v.worst_min:.5g}..{v.worst_max:.5g}, "
                             f"CACE {row['min']:.5g}..{row['max']:.5g}")
        n_sims = sum(len(runs) for runs in res.values())
    finally:
        shutil.rmtree(work, ignore_errors=True)

    reduced = " ".join(filter(None, [f"--only {' '.join(a.only)}" if a.only else "",
                                     f"--corners {a.corners}" if a.corners else ""]))
    tag = name + ("-reduced" if reduced else "")
    start, end = f"<!-- bench:{tag}:start -->", f"<!-- bench:{tag}:end -->"
    text = "\n".join([
        start,
        f"Measured {time.strftime('%Y-%m-%d %H:%M')} on {cores} cores, lab `{name}` "
        f"(datasheet `{ds.name}`{', reduced to ' + reduced if reduced else ''}, {n_sims} simulations per team); "
        f"`tools/bench_grade.py --lab {a.lab} --teams {a.teams} --repeat {a.repeat}{' ' + reduced if reduced else ''}`.",
        f"Machine load average (1 min) {load0:.1f} at the start, {os.getloadavg()[0]:.1f} at the end: other runs share "
        "these cores, so read the ratios with that load in mind.",
        "",
        "| measurement | wall time |",
        "|---|---|",
        f"| one `ubrio check` of a good team (median of {a.repeat}) | {t_check:.2f} s |",
        f"| `ubrio grade` of {a.teams} copies ({full}/{a.teams} full points) | {t_grade:.2f} s |",
        f"| {a.teams} x one check, sequential (computed) | {a.teams * t_check:.2f} s |",
        f"| speed-up of grade over sequential checks | {speedup:.2f}x ({100 * speedup / cores:.0f} % of {cores} cores) |",
        f"| our runner on the datasheet (median of {a.repeat}) | {t_ours:.2f} s |",
        f"| CACE 2.13 on the same datasheet (`-s schematic`) | {t_cace:.2f} s {cace_note} |",
        f"| CACE / ours | {'>' if cace_note else ''}{t_cace / t_ours:.1f}x |",
        "",
        "Figures, ours vs CACE (worst min..max over the conditions): " + ("; ".join(agree) or "none compared") + ".",
        "",
        "`ubrio check` runs the team's conditions in parallel already, so the grade's gain comes from",
        "overlapping teams (and their xschem/Python start-up), not from splitting one team's runs.",
        end])
    print(text)
    if not a.no_doc:
        doc = DOC.read_text() if DOC.is_file() else ""
        if start in doc and end in doc:
            doc = re.sub(re.escape(start) + ".*?" + re.escape(end), lambda m: text, doc, flags=re.S)
        else:
            doc = doc.rstrip("\n") + "\n\n" + text + "\n"
        DOC.write_text(doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
