"""Planted faults: does each lab's datasheet catch a broken block?

A fault is a list of text edits to instance properties of the reference .sch (scale a size, set a value,
remove an instance), planted in a scratch copy of the reference xschem/ folder.  The datasheet is run on
the copy; a fault is caught when it costs points.  `ubrio faults LAB` exits non-zero when any is not.
"""
from __future__ import annotations

import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, env, judge, runner

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Edit:
    instance: str          # xschem instance name, e.g. C1
    op: str                # scale | set | remove
    prop: str = ""         # property to edit (not for remove)
    value: float | str = 0.0


@dataclass(frozen=True)
class Fault:
    name: str
    description: str
    edits: tuple[Edit, ...]
    block: str | None = None   # .sch stem to edit; default: the lab's first datasheet block


def scale(instance: str, factor: float, *props: str) -> tuple[Edit, ...]:
    return tuple(Edit(instance, "scale", p, factor) for p in props)


# Faults per lab key (lab folder name for test labs).  Each must cost points on the reference.
FAULTS: dict[str, list[Fault]] = {
    "tiny_rc": [
        Fault("C1 quarter area", "cmim C1 w and l halved: C/4, f3dB x4 above its maximum", scale("C1", 0.5, "w", "l")),
        Fault("R1 removed", "rppd R1 cut out: OUT floats, no -3 dB point", (Edit("R1", "remove"),)),
    ],
    "lab1": [
        Fault("L1 d halved", "inductor inner diameter halved: L drops, the band moves above 5 GHz",
              scale("L1", 0.5, "d")),
        Fault("varactor width halved", "M1/M2 w halved: varactor swing halved, tuning range under 10 %",
              scale("M1", 0.5, "w") + scale("M2", 0.5, "w")),
        Fault("fixed caps removed", "cmim C1/C2 cut out: band moves up, f_low above 5 GHz",
              (Edit("C1", "remove"), Edit("C2", "remove"))),
    ],
    "lab2": [
        Fault("C2 removed", "source capacitor C2 cut out: no capacitive divider, no negative resistance",
              (Edit("C2", "remove"),)),
        Fault("M1 m quartered", "M1 m 8 -> 2: gm quartered, start-up current over its limit",
              (Edit("M1", "scale", "m", 0.25),)),
    ],
    "lab3": [
        Fault("C1 cut to a quarter", "C1p/C1n w,l halved (C/4): less tank C, the band moves up (f_low over 5 GHz)",
              scale("C1p", 0.5, "w", "l") + scale("C1n", 0.5, "w", "l")),
        Fault("varactor width halved", "MVp/MVn w halved: tuning range under 10 %",
              scale("MVp", 0.5, "w") + scale("MVn", 0.5, "w")),
        Fault("mirror diode halved", "MR m 2 -> 1: tails mirror twice the current, core current over 4 mA",
              (Edit("MR", "scale", "m", 0.5),)),
    ],
}


class PlantError(ValueError):
    pass


def to_float(text: str) -> float:
    """SPICE number with optional scale suffix (1.5u, 10meg, 2e-6)."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[tgkmunpf])?[a-zA-Z]*\s*", text, re.I)
    if not m:
        raise PlantError(f"'{text}' is not a number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _instances(text: str):
    """(start, end, props start, props end, name) of every C record, from the raw text."""
    for m in re.finditer(r"(?m)^C\s*\{[^}]*\}\s+\S+\s+\S+\s+\S+\s+\S+\s*\{", text):
        depth, j = 1, m.end()
        while j < len(text) and depth:
            if text[j] == "\\":
                j += 2
                continue
            depth += (text[j] == "{") - (text[j] == "}")
            j += 1
        props = text[m.end():j - 1]
        name = re.search(r"(?:^|\s)name=(\S+)", props)
        yield m.start(), j, m.end(), j - 1, name.group(1) if name else ""


def plant(text: str, edits: tuple[Edit, ...]) -> str:
    """Apply edits to the .sch text; PlantError if an instance or property is not there."""
    for edit in edits:
        found = [i for i in _instances(text) if i[4] == edit.instance]
        if not found:
            raise PlantError(f"no instance {edit.instance}")
        start, end, p0, p1, _ = found[0]
        if edit.op == "remove":
            text = text[:start] + text[end:].lstrip("\n")
            continue
        props = text[p0:p1]
        pat = re.compile(rf'(^|\s)({re.escape(edit.prop)}=)("[^"]*"|\S*)')
        m = pat.search(props)
        if not m:
            raise PlantError(f"{edit.instance} has no property {edit.prop}")
        old = m.group(3).strip('"')
        if edit.op == "scale":
            new = f"{to_float(old) * float(edit.value):.6g}"
        elif edit.op == "set":
            new = str(edit.value)
        else:
            raise PlantError(f"unknown edit '{edit.op}'")
        props = props[:m.start(3)] + new + props[m.end(3):]
        text = text[:p0] + props + text[p1:]
    return text


@dataclass
class Outcome:
    fault: str
    lost: float
    possible: float
    rows: list[str]
    error: str = ""

    @property
    def caught(self) -> bool:
        return self.lost > 0


def _score(lab_folder: Path, block_dir: Path, out_root: Path, jobs, timeout, overrides):
    """(earned, possible, {row: passed}) over the lab's datasheets."""
    earned = possible = 0.0
    rows = {}
    for sheet in sorted((lab_folder / "cace").glob("*.yaml")):
        ds = datasheet.load(sheet)
        results = runner.run_datasheet(sheet, block_dir=block_dir, out_dir=out_root / ds.name,
                                       overrides=dict(overrides or {}), jobs=jobs, timeout=timeout)
        verdicts = judge.judge(ds, results)
        for e, p in judge.points(ds, verdicts).values():
            earned, possible = earned + e, possible + p
        for v in verdicts:
            rows[f"{v.parameter}.{v.limit.name}"] = v.passed
    return earned, possible, rows


def faults_for(key: str, name: str) -> list[Fault]:
    return FAULTS.get(key) or FAULTS.get(name) or []


def run_faults(lab_folder: Path, faults: list[Fault], jobs: int | None = None,
               timeout: float = runner.DEFAULT_TIMEOUT_S, overrides: dict | None = None,
               scratch: Path | None = None) -> tuple[tuple[float, float, dict], list[Outcome]]:
    """Baseline on the reference, then each fault on its own scratch copy."""
    lab_folder = Path(lab_folder).resolve()
    ref = lab_folder / "xschem"
    block = datasheet.load(sorted((lab_folder / "cace").glob("*.yaml"))[0]).name
    root = Path(tempfile.mkdtemp(prefix="faults-", dir=scratch or env.build_dir()))
    try:
        base = _score(lab_folder, ref, root / "baseline", jobs, timeout, overrides)
        outcomes = []
        for i, fault in enumerate(faults):
            copy = root / f"fault{i}" / "block"
            shutil.copytree(ref, copy)
            sch = copy / f"{fault.block or block}.sch"
            try:
                sch.write_text(plant(sch.read_text(), fault.edits))
            except (PlantError, OSError) as exc:
                outcomes.append(Outcome(fault.name, 0.0, base[1], [], f"could not plant: {exc}"))
                continue
            earned, possible, rows = _score(lab_folder, copy, root / f"fault{i}" / "runs", jobs, timeout, overrides)
            failing = [r for r, ok in rows.items() if not ok and base[2].get(r, False)]
            outcomes.append(Outcome(fault.name, base[0] - earned, possible, failing))
        return base, outcomes
    finally:
        shutil.rmtree(root, ignore_errors=True)


def table(base, outcomes: list[Outcome], faults: list[Fault]) -> str:
    earned, possible, rows = base
    lines = [f"reference: {earned:g}/{possible:g} points"
             + ("" if earned >= possible else "  (reference loses points: "
                + ", ".join(r for r, ok in rows.items() if not ok) + ")"),
             f"{'fault':<28} {'lost':>8}  {'caught':<6}  rows that caught it / what it is"]
    for out, fault in zip(outcomes, faults):
        lines.append(f"{out.fault:<28} {out.lost:>4g}/{out.possible:<3g}  {'yes' if out.caught else 'NO':<6}  "
                     + (out.error or ", ".join(out.rows) or "-"))
        lines.append(f"{'':<47}{fault.description}")
    return "\n".join(lines)


def cmd_faults(args) -> int:
    from .grade import resolve_lab  # late: grade imports the CLI-facing pieces too
    env.require("xschem", "ngspice")
    lab = resolve_lab(args.lab)
    if (lab.folder / "flow.py").is_file():  # layout-level faults (lab 5) are planted by the lab's own flow
        from .cli import _lab_flow
        return _lab_flow(lab).faults(args)
    faults = faults_for(lab.key, lab.name)
    if not faults:
        print(f"no faults defined for {lab.name} (src/ubrio/faults.py FAULTS)", file=sys.stderr)
        return 2
    overrides = {"corner": args.corners.split(",")} if args.corners else None
    base, outcomes = run_faults(lab.folder, faults, jobs=args.jobs, timeout=args.timeout, overrides=overrides)
    print(table(base, outcomes, faults))
    missed = [o.fault for o in outcomes if not o.caught]
    if missed:
        print(f"\nNOT caught: {', '.join(missed)}")
        return 1
    print(f"\nall {len(outcomes)} faults caught")
    return 0


def add_parser(sub) -> None:
    f = sub.add_parser("faults", help="plant the lab's faults in a copy of its reference; exit 1 if one is not caught")
    f.add_argument("lab")
    f.add_argument("--corners", help="comma list overriding the corner condition (faster), e.g. typ")
    f.add_argument("--jobs", type=int, default=None, help="parallel simulator processes (default: cores)")
    f.add_argument("--timeout", type=float, default=runner.DEFAULT_TIMEOUT_S, help="seconds per simulation")
    f.set_defaults(func=cmd_faults)
