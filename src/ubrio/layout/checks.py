"""Run the kit's KLayout DRC and LVS decks on a layout and read their verdicts."""
from __future__ import annotations

import glob
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ubrio import env
from ubrio.layout import kit, rdb


@dataclass
class DrcResult:
    errors: int
    by_rule: dict[str, int]
    seconds: float
    report: Path


@dataclass
class LvsResult:
    match: bool
    seconds: float
    log: Path
    extracted: Path | None


def _python() -> str:
    # the kit runners need klayout.db: the interpreter running us has it (the venv)
    return sys.executable


def _clean(run_dir: Path) -> None:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    """Full kit deck. --no_density: the density/fill rules (AFil.g, GFil.g, Mx.j, TM1.c, TM2.c)
    apply only to a finished, filled tile, not to a block; every other rule runs."""
    env.tool("klayout")
    t0 = time.monotonic()
    # --density_thr is the runner's thread count for every table (default: all CPUs, not our share)
    cmd = [_python(), str(kit.drc_dir() / "run_drc.py"), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={env.cores()}"]
    # the runner merges its tables' reports into *_full.lyrdb (exit 1 = violations found). A crashed
    # table (klayout 0.30.8 dies with signal 11 now and then in the maximal deck's threaded deep mode,
    # seen twice on this layout) leaves only the main table's report: reading that would count a partial
    # deck as clean. A crash is the tool's, not the layout's: run the whole deck once more, then give up.
    crashes = []
    for _attempt in range(2):
        _clean(run_dir)
        proc = subprocess.run(cmd, cwd=run_dir, env=env.tool_env(), capture_output=True, text=True)
        (run_dir / "run.log").write_text("".join(crashes) + proc.stdout + proc.stderr)
        reports = glob.glob(str(run_dir / "*_full.lyrdb"))
        if reports and proc.returncode in (0, 1):
            break
        crashes.append(f"=== kit DRC run crashed (exit {proc.returncode}); tail:\n{proc.stderr[-2000:]}\n"
                       "=== run again\n")
    else:
        raise RuntimeError(f"DRC gave no full report twice (exit {proc.returncode}); see {run_dir / 'run.log'}")
    by_rule = dict(rdb.violations(Path(reports[0])))
    return DrcResult(sum(by_rule.values()), by_rule, time.monotonic() - t0, Path(reports[0]))


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit LVS deck in deep (hierarchical) mode against the block's CDL netlist."""
    env.tool("klayout")
    _clean(run_dir)
    t0 = time.monotonic()
    cmd = [_python(), str(kit.lvs_dir() / "run_lvs.py"), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    proc = subprocess.run(cmd, cwd=run_dir, env=env.tool_env(), capture_output=True, text=True)
    log = run_dir / "run.log"
    text = proc.stdout + proc.stderr
    log.write_text(text)
    ok = re.search(r"Congratulations! Netlists match", text) is not None
    bad = re.search(r"ERROR : Netlists don't match|Netlists don't match", text) is not None
    if not ok and not bad:
        raise RuntimeError(f"LVS gave no verdict (exit {proc.returncode}); see {log}")
    ext = next(iter(glob.glob(str(run_dir / "*_extracted.cir"))), None)
    return LvsResult(ok and not bad, time.monotonic() - t0, log, Path(ext) if ext else None)
