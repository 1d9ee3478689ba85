"""Running one bench (one condition set) in its own folder with batch ngspice."""
from __future__ import annotations

import os
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import env, netlist

LOG_TAIL = 600  # characters of a failing run's log shown to the user


@dataclass
class Run:
    index: int
    conditions: dict
    values: dict = field(default_factory=dict)
    error: str | None = None
    folder: Path | None = None


def ngspice(deck: Path, timeout: float) -> tuple[int | None, str]:
    """Batch ngspice in deck's folder; the log goes to a file (a runaway deck cannot flood memory)."""
    log = deck.with_suffix(".log")
    with open(log, "wb") as out:
        proc = subprocess.Popen([env.tool("ngspice"), "-b", deck.name], cwd=deck.parent, env=env.tool_env(),
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                start_new_session=True)
        try:
            code = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            code = None
    with open(log, "rb") as f:
        f.seek(max(0, log.stat().st_size - LOG_TAIL))
        tail = f.read().decode(errors="replace")
    return code, tail


def read_data(path: Path, variables: list[str | None]) -> dict[str, float]:
    """The bench's one line of figures, named by the datasheet's `variables` (null columns skipped)."""
    fields = path.read_text(errors="replace").split()
    if len(fields) < len(variables):
        raise ValueError(f"bench wrote {len(fields)} of {len(variables)} figures (a measure failed: no oscillation, "
                         f"no convergence or out of range)")
    values = {}
    for name, text in zip(variables, fields):
        if name is not None:
            values[name] = float(text)
    return values


def run_bench(template: Path, run: Run, folder: Path, lib_dirs: list[Path], variables: list[str | None],
              timeout: float) -> Run:
    """Substitute, netlist, simulate, read: any failure is kept as the run's error, never raised."""
    run.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sch = folder / template.name
        sch.write_text(netlist.substitute(template.read_text(), run.conditions))
        deck = netlist.xschem(sch, folder, lib_dirs)
        env.write_spiceinit(folder)
        code, tail = ngspice(deck, timeout)
        if code is None:
            run.error = f"simulation did not finish within {timeout:.0f} s"
            return run
        data = folder / f"{run.conditions['filename']}_{run.index}.data"
        if not data.is_file():
            run.error = f"bench wrote no figures (a measure failed: no oscillation, no convergence or out of range); log: {tail.strip()[-300:]}"
            return run
        try:
            run.values = read_data(data, variables)
        except ValueError as exc:
            run.error = f"{exc}; log: {tail.strip()[-300:]}"
    except (netlist.NetlistError, ValueError, OSError) as exc:
        run.error = str(exc)
    return run
