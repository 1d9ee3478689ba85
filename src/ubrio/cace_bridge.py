"""Running a datasheet through CACE itself (PyPI `cace`), for cross-checking our runner."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import yaml

from . import corners, env


class CaceError(RuntimeError):
    pass


def _value(text: str) -> float | None:
    match = re.match(r"\s*([-+0-9.eE]+)", text.replace("\u200b", ""))
    return float(match.group(1)) if match else None


def parse_summary(text: str) -> dict[str, dict]:
    """Rows of CACE's summary.md: {result: {min, typ, max, status}}."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] in ("Parameter",) or cells[0].startswith(":"):
            continue
        rows[cells[2]] = {"min": _value(cells[4]), "typ": _value(cells[6]), "max": _value(cells[8]),
                          "status": "pass" if "Pass" in cells[9] else "fail"}
    return rows


def run(sheet: Path, work: Path, timeout: float = 1800) -> dict[str, dict]:
    """Copy the lab folder to `work` (CACE writes runs/ and netlist/ beside its datasheet), give CACE our
    run-time conditions (corner includes, model folder), run it on the schematic, return its summary rows."""
    if shutil.which("cace") is None and not (Path(env.REPO) / ".venv" / "bin" / "cace").is_file():
        raise CaceError("CACE is not installed (pip install cace==2.13.0)")
    sheet = Path(sheet).resolve()
    lab_copy = work / sheet.parent.parent.name
    if lab_copy.exists():
        shutil.rmtree(lab_copy)
    shutil.copytree(sheet.parent.parent, lab_copy, ignore=shutil.ignore_patterns("runs", "netlist", "plots"))
    corners.write_includes(work)
    copy = lab_copy / "cace" / sheet.name
    data = yaml.safe_load(copy.read_text())
    data.setdefault("default_conditions", {})
    data["default_conditions"]["ubrio_build"] = {"display": "build", "typical": str(work)}
    data["default_conditions"]["ubrio_models"] = {"display": "models", "typical": str(env.REPO / "models")}
    data["paths"].setdefault("netlist", "netlist")
    data["paths"].setdefault("runs", "runs")
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    exe = shutil.which("cace") or str(Path(env.REPO) / ".venv" / "bin" / "cace")
    proc = subprocess.run([exe, str(copy), "-s", "schematic"], cwd=lab_copy, env=env.tool_env(),
                          capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    summaries = sorted((lab_copy / "runs").glob("RUN_*/summary.md"))
    if not summaries:
        raise CaceError(f"CACE wrote no summary (exit {proc.returncode}): {proc.stdout[-500:]}")
    return parse_summary(summaries[-1].read_text())
