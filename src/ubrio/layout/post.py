"""Lab-3 benches on the extracted VCO (post-layout) and on the schematic (pre-layout), side by side.

The benches bring the block in with `.include CACE{DUT_path}`, so the same decks run the
schematic's netlist and build/lab5/vco_pex.spice. Runs go under build/lab5/post/ (not build/ref/,
which belongs to `ubrio ref lab3`).

    python -m ubrio.layout.post [--corners typ,ff,ss] [--only tuning startup] [--jobs 2] [--pre]
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from ubrio import datasheet, env, judge, runner

LAB3_SHEET = env.REPO / "labs" / "lab3_vco" / "cace" / "vco.yaml"
PEX = env.build_dir() / "lab5" / "vco_pex.spice"
# rows re-run post-layout (swing_vs_iref is a typ-only plot row; mc runs separately, short form)
ROWS = ["current", "startup", "tuning", "swing", "h2"]


# Short form of the post-layout re-check (CI, tests/test_layout_flow.py): every row of ROWS at typ, ff
# and ss with lab 3's own limits, but start-up and swing at Vtune 0.6 V only (lab 3: 0, 0.6, 1.2 V) and
# the tuning bench on 4 Vtune points 0/0.4/0.8/1.2 V (lab 3: 13 points, 0.1 V steps). f(Vtune) is
# monotonic, so f_low/f_high/range are the end points either way; the peak Kvco of the short form is
# a mean over 0.4 V steps (lower than over 0.1 V steps): the full form (`ubrio ref lab5`) judges it.
SHORT_VTUNE_STEP = 0.4
SHORT_OVERRIDES = {"vtune": [0.6]}


def short_sheet(out: Path) -> Path:
    """Lab 3's datasheet with its templates, copied under `out`, the tuning deck cut to 4 Vtune points."""
    src = LAB3_SHEET.parent
    dst = Path(out) / "cace"
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    tpl = dst / "templates" / "vco_tb-tuning.sch"
    text = tpl.read_text()
    n = int(round(1.2 / SHORT_VTUNE_STEP)) + 1
    for old, new in (("let nstep = 13", f"let nstep = {n}"), ("let vtv = 0.1*k", f"let vtv = {SHORT_VTUNE_STEP}*k"),
                     ("])/0.1", f"])/{SHORT_VTUNE_STEP}")):
        if old not in text:
            raise RuntimeError(f"lab-3 tuning deck changed: '{old}' not found in {tpl.name}; update post.short_sheet")
        text = text.replace(old, new)
    tpl.write_text(text)
    return dst / LAB3_SHEET.name


def run(netlist: Path | None, out: Path, corners: list[str], only: list[str], jobs: int,
        overrides: dict | None = None, timeout: float = 900.0, sheet: Path | None = None):
    """Judge the lab-3 datasheet rows `only` on `netlist` (None = the schematic). sheet: another copy of
    the lab-3 datasheet (short_sheet), run against lab 3's schematic folder."""
    sheet = sheet or LAB3_SHEET
    ds = datasheet.load(sheet)
    ov = {"corner": list(corners)} if corners else {}
    ov.update(overrides or {})
    t0 = time.monotonic()
    results = runner.run_datasheet(sheet, block_dir=LAB3_SHEET.parent.parent / "xschem", out_dir=out,
                                   overrides=ov, only=only, jobs=jobs, timeout=timeout, dut_netlist=netlist)
    verdicts = judge.judge(ds, results)
    return ds, verdicts, time.monotonic() - t0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ubrio.layout.post")
    ap.add_argument("--corners", default="typ,ff,ss")
    ap.add_argument("--only", nargs="+", default=ROWS)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--pre", action="store_true", help="the schematic instead of the extracted netlist")
    ap.add_argument("--netlist", type=Path, default=PEX)
    ap.add_argument("--set", action="append", default=[], metavar="NAME=V1,V2")
    ap.add_argument("--tag", default="")
    ap.add_argument("--timeout", type=float, default=900.0, help="seconds per simulation")
    ap.add_argument("--short", action="store_true", help="the CI short form (see SHORT_* above)")
    a = ap.parse_args(argv)
    ov = {}
    for pair in a.set:
        k, _, v = pair.partition("=")
        ov[k] = [int(x) if x.isdigit() else float(x) for x in v.split(",")]
    tag = a.tag or ("pre" if a.pre else "post")
    out = env.build_dir() / "lab5" / "post" / tag
    sheet = None
    if a.short:
        sheet = short_sheet(out.parent / f"{tag}_sheet")
        ov = {**SHORT_OVERRIDES, **ov}
    ds, verdicts, secs = run(None if a.pre else a.netlist, out, a.corners.split(","), a.only, a.jobs, ov, a.timeout,
                             sheet)
    print(judge.table(ds, verdicts))
    print(f"{tag}: {secs:.0f} s, runs in {out}")
    return 0 if verdicts and all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
