"""Lab-3 benches on the extracted VCO (post-layout) and on the schematic (pre-layout), side by side.

The benches bring the block in with `.include CACE{DUT_path}`, so the same decks run the
schematic's netlist and build/lab5/vco_pex.spice. Runs go under build/lab5/post/ (not build/ref/,
which belongs to `ubrio ref lab3`).

    python -m ubrio.layout.post [--corners typ,ff,ss] [--only tuning startup] [--jobs 2] [--pre]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ubrio import datasheet, env, judge, runner

LAB3_SHEET = env.REPO / "labs" / "lab3_vco" / "cace" / "vco.yaml"
PEX = env.build_dir() / "lab5" / "vco_pex.spice"
# rows re-run post-layout (swing_vs_iref is a typ-only plot row; mc runs separately, short form)
ROWS = ["current", "startup", "tuning", "swing", "h2"]


def run(netlist: Path | None, out: Path, corners: list[str], only: list[str], jobs: int,
        overrides: dict | None = None, timeout: float = 900.0):
    """Judge the lab-3 datasheet rows `only` on `netlist` (None = the schematic)."""
    ds = datasheet.load(LAB3_SHEET)
    ov = {"corner": list(corners)} if corners else {}
    ov.update(overrides or {})
    t0 = time.monotonic()
    results = runner.run_datasheet(LAB3_SHEET, out_dir=out, overrides=ov, only=only, jobs=jobs,
                                   timeout=timeout, dut_netlist=netlist)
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
    a = ap.parse_args(argv)
    ov = {}
    for pair in a.set:
        k, _, v = pair.partition("=")
        ov[k] = [int(x) if x.isdigit() else float(x) for x in v.split(",")]
    tag = a.tag or ("pre" if a.pre else "post")
    out = env.build_dir() / "lab5" / "post" / tag
    ds, verdicts, secs = run(None if a.pre else a.netlist, out, a.corners.split(","), a.only, a.jobs, ov, a.timeout)
    print(judge.table(ds, verdicts))
    print(f"{tag}: {secs:.0f} s, runs in {out}")
    return 0 if verdicts and all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
