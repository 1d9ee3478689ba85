"""The `ubrio` command: list labs, build and measure references, check a team's block."""
from __future__ import annotations

import argparse
import importlib.util
import shutil
import sys
import tempfile
from pathlib import Path

from . import datasheet, env, faults, grade, judge, labs, runner, screen


def _overrides(pairs: list[str]) -> dict[str, list]:
    out = {}
    for pair in pairs or []:
        key, _, values = pair.partition("=")
        if not values:
            raise SystemExit(f"--set wants NAME=V1,V2 (got '{pair}')")
        out[key] = [_num(v) for v in values.split(",")]
    return out


def _num(text: str):
    try:
        return int(text)
    except ValueError:
        try:
            return float(text)
        except ValueError:
            return text


def run_lab(lab: labs.Lab, block_dir: Path | None, args, out_root: Path) -> tuple[bool, float, float, str]:
    """Run every datasheet of the lab; returns (all passed, points earned, points possible, report text)."""
    texts, passed, earned, possible = [], True, 0.0, 0.0
    overrides = _overrides(args.set)
    if args.corners:
        overrides["corner"] = args.corners.split(",")
    sheets = lab.datasheets()
    if not sheets:
        return False, 0.0, 0.0, f"{lab.name}: no datasheet in {lab.folder / 'cace'}"
    for sheet in sheets:
        ds = datasheet.load(sheet)
        results = runner.run_datasheet(sheet, block_dir=block_dir, out_dir=out_root / ds.name,
                                       overrides=overrides, only=args.only, jobs=args.jobs, timeout=args.timeout,
                                       dut_netlist=getattr(args, "netlist", None))
        verdicts = judge.judge(ds, results)
        pts = judge.points(ds, verdicts)
        earned += sum(e for e, _ in pts.values())
        possible += sum(p for _, p in pts.values())
        passed &= bool(verdicts) and all(v.passed for v in verdicts)
        texts.append(judge.table(ds, verdicts))
    return passed, earned, possible, "\n\n".join(texts)


def _plots(lab: labs.Lab, run_root: Path) -> list[str]:
    script = lab.folder / "cace" / "scripts" / "plots.py"
    if not script.is_file():
        return []
    spec = importlib.util.spec_from_file_location(f"{lab.key}_plots", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = lab.folder / "plots"
    out.mkdir(exist_ok=True)
    try:
        module.make_plots(run_root, out)
    except Exception as exc:  # plots help the reader; a broken plot is reported, the verdict stands
        return [f"plots: {exc}"]
    return [f"plots written to {out.relative_to(env.REPO)}"]


def _lab_flow(lab: labs.Lab):
    """labs/<lab>/flow.py as a module when the lab has one (its ref(args) replaces the datasheet runner)."""
    script = lab.folder / "flow.py"
    if not script.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"{lab.key}_flow", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cmd_list(args) -> int:
    print(f"{'lab':<6} {'folder':<18} {'points':>6}  reference")
    for lab in labs.all_labs():
        print(f"{lab.key:<6} {lab.name:<18} {lab.points():>6g}  {labs.read_status(lab.name)}")
    for name, what in labs.PLANNED.items():
        print(f"{name.split('_')[0]:<6} {name:<18} {'-':>6}  planned: {what}")
    return 0


def cmd_ref(args) -> int:
    env.require("xschem", "ngspice")
    lab = labs.find(args.lab)
    out_root = env.build_dir() / "ref" / lab.name
    flow = _lab_flow(lab)
    if flow is not None:  # a lab with its own flow (lab 5: layout) judges through it
        passed, earned, possible, text = flow.ref(args)
    else:
        passed, earned, possible, text = run_lab(lab, None, args, out_root)
    print(text)
    for line in ([] if args.no_plots else _plots(lab, out_root)):
        print(line)
    report = env.build_dir() / "reports" / f"{lab.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text + "\n")
    if not (args.corners or args.set or args.only or args.netlist):
        labs.write_status(lab.name, passed)  # only a full run counts as the reference's status
    print(f"\n{lab.name} reference: {'PASS' if passed else 'FAIL'} ({earned:g}/{possible:g} points); report {report}")
    return 0 if passed else 1


def cmd_check(args) -> int:
    env.require("xschem", "ngspice")
    lab = grade.resolve_lab(args.lab)
    team = grade.team_block_dir(Path(args.dir), lab)
    if not team.is_dir():
        print(f"no such folder: {team}")
        return 2
    findings = screen.screen(lab.folder, team)  # before anything of the team's is netlisted or run
    if findings:
        print(screen.report(findings))
    if screen.fatal(findings):
        print(f"\n{team}: 0/{lab.points():g} points (rejected by the screen, nothing simulated)")
        return 1
    with tempfile.TemporaryDirectory(prefix="ubrio-check-") as scratch:
        copy = Path(scratch) / "block"
        shutil.copytree(team, copy, symlinks=False)  # team files are never touched: runs use a scratch copy
        out_root = Path(scratch) / "runs"
        passed, earned, possible, text = run_lab(lab, copy, args, out_root)
    print(text)
    print(f"\n{team}: {earned:g}/{possible:g} points")
    return 0 if earned >= possible and passed else 1


def _run_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--corners", help="comma list overriding the corner condition, e.g. typ or typ,ss")
    p.add_argument("--set", action="append", metavar="NAME=V1,V2", help="override a condition's values")
    p.add_argument("--only", nargs="+", metavar="PARAM", help="run only these datasheet parameters")
    p.add_argument("--jobs", type=int, default=None, help="parallel simulator processes (default: cores)")
    p.add_argument("--timeout", type=float, default=runner.DEFAULT_TIMEOUT_S, help="seconds per simulation")
    p.add_argument("--netlist", type=Path, help="simulate this netlist of the block (e.g. the extracted layout) "
                                                "instead of the schematic's")


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ubrio", description="Graded LC-oscillator labs on IHP SG13G2.")
    sub = p.add_subparsers(dest="command", required=True)
    sub.add_parser("list", help="each lab, its points and the status of its reference").set_defaults(func=cmd_list)
    r = sub.add_parser("ref", help="build and measure a lab's reference at its corners; print every figure beside its limit")
    r.add_argument("lab", help="lab key or folder, e.g. lab1")
    r.add_argument("--no-plots", action="store_true", help="skip the plots")
    _run_options(r)
    r.set_defaults(func=cmd_ref)
    c = sub.add_parser("check", help="run a lab's datasheet on a team's block folder; exit 1 when points are lost")
    c.add_argument("lab")
    c.add_argument("dir", help="the team's folder holding the lab's block (.sch/.sym)")
    _run_options(c)
    c.set_defaults(func=cmd_check)
    grade.add_parser(sub)
    faults.add_parser(sub)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except env.MissingTool as exc:
        print(f"ubrio: {exc}", file=sys.stderr)
        return 2
    except KeyError as exc:
        print(f"ubrio: {exc.args[0]}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
