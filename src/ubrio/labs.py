"""The lab set: folders under labs/, their datasheets, and the status of their references."""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import env

LABS_DIR = env.REPO / "labs"
PLANNED = {"lab6_xcvco": "cross-coupled rival VCO", "lab7_cppll": "charge-pump PLL"}


@dataclass
class Lab:
    key: str          # lab1
    folder: Path      # labs/lab1_tank

    @property
    def name(self) -> str:
        return self.folder.name

    def datasheets(self) -> list[Path]:
        return sorted((self.folder / "cace").glob("*.yaml"))

    def points(self) -> float:
        """Every parameter's points, simulated or not (layout rows count too)."""
        return sum(float(p.get("points", 0)) for d in self.datasheets()
                   for p in (yaml.safe_load(d.read_text()).get("parameters") or {}).values())


def all_labs() -> list[Lab]:
    return [Lab(key=f.name.split("_")[0], folder=f) for f in sorted(LABS_DIR.glob("lab*_*")) if f.is_dir()]


def find(name: str) -> Lab:
    for lab in all_labs():
        if name in (lab.key, lab.name):
            return lab
    known = ", ".join(l.key for l in all_labs()) or "none"
    raise KeyError(f"no lab '{name}' (known: {known})")


def status_file(lab_name: str) -> Path:
    return env.build_dir() / "status" / f"{lab_name}.json"


def write_status(lab_name: str, passed: bool) -> None:
    path = status_file(lab_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"verdict": "pass" if passed else "fail", "date": time.strftime("%Y-%m-%d %H:%M")}))


def read_status(lab_name: str) -> str:
    path = status_file(lab_name)
    if not path.is_file():
        return "not built"
    data = json.loads(path.read_text())
    return f"{data['verdict']} ({data['date']})"
