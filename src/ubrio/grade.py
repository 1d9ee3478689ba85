"""Grading every team folder of a lab: screen, simulate, judge, one CSV.

Each team runs in its own Python subprocess (its own scratch folder, its own process group, a wall-clock
limit), so a crash, a hang or garbage in one team never stops or corrupts another.  The child writes its
result as JSON to a file the parent reads; anything else it prints is only kept as an error tail.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import math
import os
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import datasheet, env, judge, labs, runner, screen

DEFAULT_TEAM_TIMEOUT_S = 1800.0
MAX_OUTPUT_BYTES = 512 * 1024 * 1024   # any one file a team's run may write (RLIMIT_FSIZE): bounds runaway logs
STATUS = ("ok", "rejected", "error", "timeout")


@dataclass
class TeamResult:
    team: str
    status: str = "error"                                   # ok | rejected | error | timeout
    values: dict[str, float | None] = field(default_factory=dict)   # column -> worst min/max of a row
    points: dict[str, float] = field(default_factory=dict)          # column -> points earned
    total: float = 0.0
    possible: float = 0.0
    errors: list[str] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)
    seconds: float = 0.0


# ---------------------------------------------------------------------------- lab and folders

def resolve_lab(name: str) -> labs.Lab:
    """A lab key/folder name under labs/, or a path to any folder holding cace/<block>.yaml (tests)."""
    path = Path(name)
    if path.is_dir() and (path / "cace").is_dir():
        path = path.resolve()
        return labs.Lab(key=path.name, folder=path)
    return labs.find(name)


def team_block_dir(team: Path, lab: labs.Lab) -> Path:
    """DIR/teamX/ or DIR/teamX/<lab name or key>/ (the latter when it exists)."""
    for sub in (lab.name, lab.key):
        if (team / sub).is_dir():
            return team / sub
    return team


def find_teams(root: Path, lab: labs.Lab) -> list[tuple[str, Path]]:
    return [(p.name, team_block_dir(p, lab)) for p in sorted(Path(root).iterdir())
            if p.is_dir() and not p.is_symlink() and not p.name.startswith(".")]


def columns(lab: labs.Lab, only: list[str] | None = None) -> list[tuple[str, str, str, str | None]]:
    """(column name, datasheet, parameter, limit or None for the points column), in datasheet order."""
    sheets = [datasheet.load(p) for p in lab.datasheets()]
    cols = []
    for ds in sheets:
        prefix = f"{ds.name}." if len(sheets) > 1 else ""
        for param in ds.parameters:
            if only and param.name not in only:
                continue
            for lim in param.limits:
                cols.append((f"{prefix}{param.name}.{lim.name}.min", ds.name, param.name, lim.name))
                cols.append((f"{prefix}{param.name}.{lim.name}.max", ds.name, param.name, lim.name))
            cols.append((f"{prefix}{param.name}.points", ds.name, param.name, None))
    return cols


def possible_points(lab: labs.Lab, only: list[str] | None = None) -> float:
    return sum(p.points for path in lab.datasheets() for p in datasheet.load(path).parameters
               if not only or p.name in only)


# ---------------------------------------------------------------------------- one team (child side)

def grade_one(lab: labs.Lab, block_dir: Path, scratch: Path, timeout: float, jobs: int | None,
              overrides: dict[str, list] | None = None, only: list[str] | None = None) -> TeamResult:
    """Screen, then run every datasheet on a scratch copy; never raises for a team's fault.

    overrides/only: a short form (condition values, e.g. corner [typ]; a subset of parameters): `possible`
    then counts only the parameters run."""
    t0 = time.monotonic()
    result = TeamResult(team=block_dir.name)
    sheets = [datasheet.load(p) for p in lab.datasheets()]
    result.possible = possible_points(lab, only)
    findings = screen.screen(lab.folder, block_dir)
    result.warnings = [str(f) for f in findings if f.severity == screen.WARNING]
    if screen.fatal(findings):
        result.status = "rejected"
        result.errors = [str(f) for f in screen.fatal(findings)]
        result.seconds = time.monotonic() - t0
        return result
    copy = scratch / "block"
    shutil.copytree(block_dir, copy, symlinks=True)  # the screen refused links; the team's files stay untouched
    multi = len(sheets) > 1
    for ds in sheets:
        prefix = f"{ds.name}." if multi else ""
        results = runner.run_datasheet(ds.path, block_dir=copy, out_dir=scratch / "runs" / ds.name,
                                       overrides=dict(overrides or {}), only=only,
                                       jobs=jobs, timeout=timeout)
        verdicts = judge.judge(ds, results)
        for v in verdicts:
            key = f"{prefix}{v.parameter}.{v.limit.name}"
            result.values[f"{key}.min"] = v.worst_min
            result.values[f"{key}.max"] = v.worst_max
            result.errors += [f"{v.parameter}: {e}" for e in v.errors]
        for name, (earned, _) in judge.points(ds, verdicts).items():
            result.points[f"{prefix}{name}.points"] = earned
    result.errors = list(dict.fromkeys(result.errors))
    result.total = sum(result.points.values())
    result.status = "ok"
    result.seconds = time.monotonic() - t0
    return result


def _child_main(argv: list[str]) -> int:
    p = argparse.ArgumentParser(prog="python -m ubrio.grade")
    p.add_argument("lab")
    p.add_argument("block_dir")
    p.add_argument("scratch")
    p.add_argument("out_json")
    p.add_argument("--timeout", type=float, default=runner.DEFAULT_TIMEOUT_S)
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--overrides", default="{}", help="JSON {condition: [values]}")
    p.add_argument("--only", default="")
    a = p.parse_args(argv)
    lab = resolve_lab(a.lab)
    result = grade_one(lab, Path(a.block_dir), Path(a.scratch), a.timeout, a.jobs,
                       overrides=json.loads(a.overrides) or None,
                       only=a.only.split(",") if a.only else None)
    tmp = Path(a.out_json + ".tmp")
    tmp.write_text(json.dumps(result.__dict__, allow_nan=True))
    os.replace(tmp, a.out_json)
    return 0


# ---------------------------------------------------------------------------- parent side

def _limit_output() -> None:
    """In the child before exec: bound any file it (or its ngspice) writes."""
    resource.setrlimit(resource.RLIMIT_FSIZE, (MAX_OUTPUT_BYTES, MAX_OUTPUT_BYTES))


def _ours(scratch: Path) -> list[int]:
    """Live processes whose working folder lies in this team's scratch folder."""
    root, pids = str(scratch.resolve()), []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
        except (OSError, IndexError):
            continue
        if state != "Z" and (cwd == root or cwd.startswith(root + os.sep)):
            pids.append(int(entry.name))
    return pids


def _kill_leftovers(scratch: Path, wait_s: float = 5.0) -> None:
    """SIGKILL every process still working inside this team's scratch folder, and wait until they are gone.

    ngspice runs in its own session (runner), so killing the child's group does not reach it; its working
    folder, under our fresh scratch, names it as ours."""
    deadline = time.monotonic() + wait_s
    while (pids := _ours(scratch)) and time.monotonic() < deadline:
        for pid in pids:
            try:
                os.kill(pid, signal.SIGKILL)
            except OSError:
                pass
        time.sleep(0.05)


def run_team(lab: labs.Lab, team: str, block_dir: Path, scratch_root: Path, timeout: float,
             team_timeout: float, jobs: int, overrides: dict[str, list] | None = None,
             only: list[str] | None = None) -> TeamResult:
    scratch = Path(tempfile.mkdtemp(prefix=f"{team[:40]}-", dir=scratch_root))
    out_json = scratch / "result.json"
    cmd = [sys.executable, "-m", "ubrio.grade", str(lab.folder), str(block_dir.resolve()), str(scratch),
           str(out_json), "--timeout", str(timeout), "--jobs", str(jobs),
           "--overrides", json.dumps(overrides or {}), "--only", ",".join(only or [])]
    child_env = dict(os.environ)
    child_env["PYTHONPATH"] = os.pathsep.join([str(env.REPO / "src"), child_env.get("PYTHONPATH", "")])
    t0 = time.monotonic()
    log = scratch / "child.log"
    with open(log, "wb") as out:
        proc = subprocess.Popen(cmd, cwd=scratch, env=child_env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, start_new_session=True, preexec_fn=_limit_output)
        try:
            code = proc.wait(timeout=team_timeout)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except OSError:
                pass
            proc.wait()
            _kill_leftovers(scratch)
    seconds = time.monotonic() - t0
    result = TeamResult(team=team, seconds=seconds, possible=possible_points(lab, only))
    if code is None:
        result.status = "timeout"
        result.errors = [f"team run exceeded the wall limit of {team_timeout:.0f} s and was stopped"]
    else:
        try:
            data = json.loads(out_json.read_text())
            result = TeamResult(**{**data, "team": team, "seconds": seconds})
        except (OSError, ValueError, TypeError) as exc:
            tail = log.read_bytes()[-400:].decode(errors="replace").strip() if log.is_file() else ""
            result.status = "error"
            result.errors = [f"grader crashed on this team (exit {code}): {tail or exc}"]
    return result


def _progress(done: int, total: int, t0: float, stream=sys.stderr) -> None:
    width = 30
    fill = int(width * done / total) if total else width
    stream.write(f"\r[{'#' * fill}{'.' * (width - fill)}] {done}/{total} teams  {time.monotonic() - t0:.0f} s")
    if done == total:
        stream.write("\n")
    stream.flush()


def _cell(value) -> str:
    if value is None:
        return ""
    if isinstance(value, float):
        return "nan" if math.isnan(value) else f"{value:.6g}"
    return str(value)


def _text(value: str) -> str:
    """Team-controlled text in a spreadsheet cell: never a formula."""
    value = value.replace("\n", " ")
    return "'" + value if value[:1] in ("=", "+", "-", "@", "\t", "\r") else value


def csv_text(lab: labs.Lab, results: list[TeamResult], only: list[str] | None = None) -> str:
    cols = columns(lab, only)
    head = ["team", "status"] + [c[0] for c in cols] + ["total", "possible", "errors", "warnings"]
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(head)
    for r in results:
        row = [_text(r.team), r.status]
        for name, _, _, lim in cols:
            row.append(_cell(r.values.get(name) if lim else r.points.get(name, 0.0 if r.status != "ok" else None)))
        row += [_cell(r.total), _cell(r.possible), _text(" | ".join(r.errors)[:4000]),
                _text(" | ".join(r.warnings)[:2000])]
        w.writerow(row)
    return buf.getvalue()


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def grade_all(lab: labs.Lab, root: Path, out: Path | None = None, jobs: int | None = None,
              timeout: float = runner.DEFAULT_TIMEOUT_S, team_timeout: float = DEFAULT_TEAM_TIMEOUT_S,
              progress: bool = True, keep: bool = False, corners: list[str] | None = None,
              only: list[str] | None = None, overrides: dict[str, list] | None = None
              ) -> tuple[list[TeamResult], Path]:
    """Grade every team folder under root.  Short form: corners (e.g. ["typ"]), other condition overrides
    ({"vtune": [0.6]}) and only (parameters) apply to every team alike; `possible` counts only what ran."""
    overrides = dict(overrides or {})
    if corners:
        overrides["corner"] = list(corners)
    root = Path(root).resolve()
    teams = find_teams(root, lab)
    out = Path(out) if out else root.parent / f"grades-{lab.name}.csv"
    jobs = max(1, jobs or env.cores())
    # Teams in parallel, one simulator at a time inside each; a small class shares the cores out.
    inner = max(1, jobs // max(1, len(teams)))
    scratch_root = env.build_dir() / "grade" / lab.name
    scratch_root.mkdir(parents=True, exist_ok=True)
    scratch_root = Path(tempfile.mkdtemp(prefix="run-", dir=scratch_root))  # fresh: nothing stale is reused
    results: dict[str, TeamResult] = {}
    t0 = time.monotonic()
    if progress:
        _progress(0, len(teams), t0)
    try:
        with ThreadPoolExecutor(max_workers=min(jobs, max(1, len(teams)))) as pool:
            futures = {pool.submit(run_team, lab, name, folder, scratch_root, timeout, team_timeout, inner,
                                   overrides, only): name
                       for name, folder in teams}
            for fut in as_completed(futures):
                name = futures[fut]
                try:
                    results[name] = fut.result()
                except Exception as exc:  # the parent itself must survive anything
                    results[name] = TeamResult(team=name, errors=[f"grader error: {exc}"],
                                               possible=possible_points(lab, only))
                if progress:
                    _progress(len(results), len(teams), t0)
    finally:
        if not keep:
            shutil.rmtree(scratch_root, ignore_errors=True)
    ordered = [results[name] for name, _ in teams]
    write_atomic(out, csv_text(lab, ordered, only))
    return ordered, out


def summary(results: list[TeamResult]) -> str:
    lines = [f"{'team':<20} {'status':<9} {'points':>12} {'time':>7}  first problem"]
    for r in results:
        first = r.errors[0] if r.errors else ""
        lines.append(f"{r.team:<20} {r.status:<9} {r.total:>5g}/{r.possible:<6g} {r.seconds:>6.1f}s  {first[:100]}")
    return "\n".join(lines)


def _overrides(sets: list[str] | None) -> dict[str, list]:
    from .cli import _overrides as parse  # late: cli imports this module
    return parse(sets)


def cmd_grade(args) -> int:
    env.require("xschem", "ngspice")
    lab = resolve_lab(args.lab)
    root = Path(args.dir)
    if not root.is_dir():
        print(f"no such folder: {root}", file=sys.stderr)
        return 2
    results, out = grade_all(lab, root, out=args.out, jobs=args.jobs, timeout=args.timeout,
                             team_timeout=args.team_timeout, progress=not args.quiet, keep=args.keep,
                             corners=args.corners.split(",") if args.corners else None, only=args.only,
                             overrides=_overrides(args.set))
    print(summary(results))
    print(f"\n{len(results)} team(s) graded; CSV {out}")
    return 0


def add_parser(sub) -> None:
    g = sub.add_parser("grade", help="grade every team folder under DIR in parallel; write a CSV of figures and points")
    g.add_argument("lab", help="lab key or folder, e.g. lab3")
    g.add_argument("dir", help="folder of team folders (DIR/teamX/ or DIR/teamX/<lab>/)")
    g.add_argument("--jobs", type=int, default=None, help="teams graded at once (default: cores)")
    g.add_argument("--timeout", type=float, default=runner.DEFAULT_TIMEOUT_S, help="seconds per simulation")
    g.add_argument("--team-timeout", type=float, default=DEFAULT_TEAM_TIMEOUT_S,
                   help="wall seconds per team (all its simulations)")
    g.add_argument("--out", type=Path, default=None, help="CSV path (default DIR/../grades-<lab>.csv)")
    g.add_argument("--corners", help="short form: comma list overriding the corner condition, e.g. typ")
    g.add_argument("--set", action="append", metavar="NAME=V1,V2",
                   help="short form: override a condition's values for every team, e.g. vtune=0.6")
    g.add_argument("--only", nargs="+", metavar="PARAM",
                   help="short form: grade only these datasheet parameters (possible points count only them)")
    g.add_argument("--keep", action="store_true", help="keep the scratch run folders under build/grade")
    g.add_argument("--quiet", action="store_true", help="no progress bar")
    g.set_defaults(func=cmd_grade)


if __name__ == "__main__":
    sys.exit(_child_main(sys.argv[1:]))
