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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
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
        # "C1" is the gate-source capacitor of the common-gate Colpitts (C1p/C1n, cap_cmim 10 x 10 um, ~152 fF).
        # Cut to a quarter it still starts (docs/grading.md: the core's own Cgs, 65 fF, stays in parallel and
        # -G = w^2 C1 C2 gm / (gm^2 + w^2 (C1+C2)^2) falls only ~25 %): caught by the band moving up.
        Fault("C1 cut to a quarter", "C1p/C1n w,l halved (~152 -> 38 fF): still starts; "
              "less tank C, the band moves up (f_low over 5 GHz)",
              scale("C1p", 0.5, "w", "l") + scale("C1n", 0.5, "w", "l")),
        Fault("varactor width halved", "MVp/MVn w halved: less tuning C, the band moves up (f_low over 5 GHz) and "
              "narrows (range under 10 % at ss)",
              scale("MVp", 0.5, "w") + scale("MVn", 0.5, "w")),
        Fault("mirror diode halved", "mirror device mis-sized, MR m 2 -> 1: tails mirror 18x IREF, core current over 4 mA",
              (Edit("MR", "scale", "m", 0.5),)),
        # The starved-feedback fault the first one was meant to be: without C2 the source follows the gate
        # (only Csb and the tail drain to ground), Vgs and so the negative conductance vanish (loop gain 0.1).
        Fault("C2 removed (no start-up)", "C2p/C2n cut out: no source-ground divider cap, no Vgs drive, "
              "loop gain 0.01-0.11: never starts",
              (Edit("C2p", "remove"), Edit("C2n", "remove"))),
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


# Rows run by `ubrio faults LAB` unless --only says otherwise: the lab's whole datasheet is long (lab 3: 71 runs
# per corner set, 40 of them Monte Carlo), and every planted fault is caught by these rows.
FAULT_ROWS: dict[str, list[str]] = {
    "lab3": ["current", "startup", "tuning"],
}

TIMEOUT_WORDS = ("did not finish",)


@dataclass
class Outcome:
    fault: str
    lost: float
    possible: float
    rows: list[str]
    error: str = ""
    row_errors: dict[str, list[str]] = field(default_factory=dict)  # run errors of each row that caught it
    figures: dict[str, str] = field(default_factory=dict)  # row -> measured figure beside its limit

    @property
    def caught(self) -> bool:
        return self.lost > 0

    @property
    def by_timeout(self) -> bool:
        """Every row that caught it failed by a simulation timeout: no verdict on the circuit (rerun with a
        longer --timeout)."""
        return bool(self.rows) and all(self.row_errors.get(r) and all(any(w in e for w in TIMEOUT_WORDS) for e in
                                                                      self.row_errors[r]) for r in self.rows)


def _score(lab_folder: Path, block_dir: Path, out_root: Path, jobs, timeout, overrides, only=None):
    """(earned, possible, {row: passed}, {row: [run errors]}, {row: figure text}) over the lab's datasheets."""
    earned = possible = 0.0
    rows, errors, figures = {}, {}, {}
    for sheet in sorted((lab_folder / "cace").glob("*.yaml")):
        ds = datasheet.load(sheet)
        results = runner.run_datasheet(sheet, block_dir=block_dir, out_dir=out_root / ds.name,
                                       overrides=dict(overrides or {}), only=only, jobs=jobs, timeout=timeout)
        verdicts = judge.judge(ds, results)
        for e, p in judge.points(ds, verdicts).values():
            earned, possible = earned + e, possible + p
        for v in verdicts:
            rows[f"{v.parameter}.{v.limit.name}"] = v.passed
            errors[f"{v.parameter}.{v.limit.name}"] = list(v.errors)
            figures[f"{v.parameter}.{v.limit.name}"] = _figure(v)
    return earned, possible, rows, errors, figures


def _figure(v: judge.Verdict) -> str:
    """'5.088 GHz > max 5 GHz' for a row's worst value against its limit; 'no figure' when none was measured."""
    lim, unit = v.limit, v.limit.unit
    if v.worst_min is None:
        return "no figure"
    if lim.maximum is not None and v.worst_max > lim.maximum:
        return f"{judge.fmt(v.worst_max, unit)} > max {judge.fmt(lim.maximum, unit)}"
    if lim.minimum is not None and v.worst_min < lim.minimum:
        return f"{judge.fmt(v.worst_min, unit)} < min {judge.fmt(lim.minimum, unit)}"
    lo, hi = judge.fmt(v.worst_min, unit), judge.fmt(v.worst_max, unit)
    return lo if lo == hi else f"{lo}..{hi}"


def faults_for(key: str, name: str) -> list[Fault]:
    return FAULTS.get(key) or FAULTS.get(name) or []


def rows_for(key: str, name: str) -> list[str] | None:
    return FAULT_ROWS.get(key) or FAULT_ROWS.get(name)


def _plant_copy(ref: Path, dest: Path, fault: Fault, block: str) -> str:
    """Copy the reference folder to dest and plant the fault; '' or the reason it could not be planted."""
    shutil.copytree(ref, dest)
    sch = dest / f"{fault.block or block}.sch"
    try:
        sch.write_text(plant(sch.read_text(), fault.edits))
    except (PlantError, OSError) as exc:
        return f"could not plant: {exc}"
    return ""


def _outcome(fault: Fault, base, scored, error: str = "") -> Outcome:
    if error:
        return Outcome(fault.name, 0.0, base[1], [], error)
    earned, possible, rows, errors, figures = scored
    failing = [r for r, ok in rows.items() if not ok and base[2].get(r, False)]
    return Outcome(fault.name, base[0] - earned, possible, failing, row_errors={r: errors.get(r, []) for r in failing},
                   figures={r: figures[r] for r in failing if r in figures})


def run_faults(lab_folder: Path, faults: list[Fault], jobs: int | None = None,
               timeout: float = runner.DEFAULT_TIMEOUT_S, overrides: dict | None = None,
               scratch: Path | None = None, only: list[str] | None = None,
               corners: list[str] | None = None):
    """Baseline on the reference, then each fault on its own scratch copy, all runs sharing `jobs` simulators.

    corners=None: one score over the overrides' (or the datasheet's) corners; returns (base, outcomes).
    corners=[...]: each corner scored on its own; returns {corner: (base, outcomes)}.
    """
    lab_folder = Path(lab_folder).resolve()
    ref = lab_folder / "xschem"
    block = datasheet.load(sorted((lab_folder / "cace").glob("*.yaml"))[0]).name
    root = Path(tempfile.mkdtemp(prefix="faults-", dir=scratch or env.build_dir()))
    groups = corners or [None]
    try:
        blocks, plant_errors = [ref], [""]
        for i, fault in enumerate(faults):
            blocks.append(root / f"fault{i}" / "block")
            plant_errors.append(_plant_copy(ref, blocks[-1], fault, block))
        tasks = [(g, b) for g in groups for b in range(len(blocks)) if not plant_errors[b]]
        jobs = max(1, jobs or env.cores())
        inner = max(1, jobs // len(tasks))

        def one(task):
            group, b = task
            ov = dict(overrides or {})
            if group is not None:
                ov["corner"] = [group]
            out = root / (f"run-{group}" if group else "run") / ("baseline" if b == 0 else f"fault{b - 1}")
            return task, _score(lab_folder, blocks[b], out, inner, timeout, ov, only)

        with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
            scored = dict(pool.map(one, tasks))
        result = {}
        for g in groups:
            base = scored[(g, 0)]
            result[g] = (base, [_outcome(f, base, scored.get((g, i + 1)), plant_errors[i + 1])
                                for i, f in enumerate(faults)])
        return result if corners else result[None]
    finally:
        shutil.rmtree(root, ignore_errors=True)


def _rows_text(out: Outcome) -> str:
    measured = [f"{r} ({out.figures[r]})" if r in out.figures else r
                for r in out.rows if out.figures.get(r) != "no figure"]
    missing = [r for r in out.rows if out.figures.get(r) == "no figure"]
    text = out.error or ", ".join(measured + ([f"no figure: {', '.join(missing)}"] if missing else [])) or "-"
    if out.by_timeout:
        text += "  (ONLY by a simulation timeout: rerun with a longer --timeout)"
    return text


def table(base, outcomes: list[Outcome], faults: list[Fault]) -> str:
    earned, possible, rows = base[:3]
    lines = [f"reference: {earned:g}/{possible:g} points"
             + ("" if earned >= possible else "  (reference loses points: "
                + ", ".join(r for r, ok in rows.items() if not ok) + ")"),
             f"{'fault':<28} {'lost':>8}  {'caught':<6}  rows that caught it / what it is"]
    for out, fault in zip(outcomes, faults):
        lines.append(f"{out.fault:<28} {out.lost:>4g}/{out.possible:<3g}  {'yes' if out.caught else 'NO':<6}  "
                     + _rows_text(out))
        lines.append(f"{'':<47}{fault.description}")
    return "\n".join(lines)


def corner_table(per_corner: dict, faults: list[Fault]) -> str:
    """One column of points lost per corner, then the rows that caught each fault at each corner."""
    names = list(per_corner)
    head = f"{'':<28} " + " ".join(f"{c:>9}" for c in names)
    lines = [head, f"{'reference (earned)':<28} " + " ".join(
        f"{per_corner[c][0][0]:>4g}/{per_corner[c][0][1]:<4g}" for c in names)]
    for c in names:
        base = per_corner[c][0]
        if base[0] < base[1]:
            lines.append(f"  ! reference loses points at {c}: "
                         + ", ".join(r for r, ok in base[2].items() if not ok))
    lines.append(f"{'fault (points lost)':<28}")
    for i, fault in enumerate(faults):
        outs = [per_corner[c][1][i] for c in names]
        lines.append(f"{fault.name:<28} " + " ".join(f"{o.lost:>4g}/{o.possible:<4g}" for o in outs)
                     + ("" if all(o.caught for o in outs) else "   NOT caught everywhere"))
    lines.append("")
    for i, fault in enumerate(faults):
        lines.append(f"{fault.name}: {fault.description}")
        for c in names:
            lines.append(f"  {c:<5} {_rows_text(per_corner[c][1][i])}")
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
    only = None if args.only == ["all"] else (args.only or rows_for(lab.key, lab.name))
    corners = args.corners.split(",") if args.corners else None
    print(f"rows run: {', '.join(only) if only else 'the whole datasheet'}"
          + ("  (faults.FAULT_ROWS; --only all runs every row)" if only and not args.only else ""))
    if args.per_corner:
        if not corners:
            ds = datasheet.load(lab.datasheets()[0])
            corners = next((list(map(str, p.conditions["corner"])) for p in ds.parameters
                            if "corner" in p.conditions and (not only or p.name in only)), ["typ"])
        per = run_faults(lab.folder, faults, jobs=args.jobs, timeout=args.timeout, only=only, corners=corners)
        print(corner_table(per, faults))
        outcomes = [o for _, outs in per.values() for o in outs]
    else:
        overrides = {"corner": corners} if corners else None
        base, outcomes = run_faults(lab.folder, faults, jobs=args.jobs, timeout=args.timeout,
                                    overrides=overrides, only=only)
        print(table(base, outcomes, faults))
    missed = list(dict.fromkeys(o.fault for o in outcomes if not o.caught))
    timed = list(dict.fromkeys(o.fault for o in outcomes if o.caught and o.by_timeout))
    if missed or timed:
        if missed:
            print(f"\nNOT caught: {', '.join(missed)}")
        if timed:
            print(f"\ncaught only by a timeout (no verdict): {', '.join(timed)}")
        return 1
    print(f"\nall {len(faults)} faults caught" + (f" at {', '.join(corners)} each" if args.per_corner else ""))
    return 0


def add_parser(sub) -> None:
    f = sub.add_parser("faults", help="plant the lab's faults in a copy of its reference; exit 1 if one is not caught")
    f.add_argument("lab")
    f.add_argument("--corners", help="comma list overriding the corner condition (faster), e.g. typ")
    f.add_argument("--per-corner", action="store_true",
                   help="score each corner on its own (--corners, default the datasheet's): a fault must cost "
                        "points at every one")
    f.add_argument("--only", nargs="+", metavar="PARAM",
                   help="datasheet parameters to run (default: the lab's FAULT_ROWS, if any; 'all' for every row)")
    f.add_argument("--jobs", type=int, default=None, help="parallel simulator processes (default: cores)")
    f.add_argument("--timeout", type=float, default=runner.DEFAULT_TIMEOUT_S, help="seconds per simulation")
    f.set_defaults(func=cmd_faults)
