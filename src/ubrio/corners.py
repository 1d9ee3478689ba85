"""The corner set (spec/corners.yaml) and its run-time include files."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import env

CORNERS_FILE = env.REPO / "spec" / "corners.yaml"
SIGNOFF = ("typ", "ff", "ss")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    res: str
    temp: float
    vdd: float

    def spice(self, seed: int | None = None) -> str:
        """Deck lines: kit sections, temperature, supply parameter (and the MC seed, recorded)."""
        lines = [f"* corner {self.name}" + (f" seed {seed}" if seed is not None else ""),
                 f".lib cornerMOSlv.lib {self.mos}",
                 f".lib cornerCAP.lib {self.cap}",
                 f".lib cornerRES.lib {self.res}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}",
                 # kit symbols put the substrate (rppd body, inductor B) on sub!: the bench ties it to ground
                 ".global sub!",
                 "Vsub_tie sub! 0 0"]
        return "\n".join(lines) + "\n"


def load(path: Path = CORNERS_FILE) -> dict[str, Corner]:
    data = yaml.safe_load(path.read_text())
    return {name: Corner(name=name, **row) for name, row in data.items()}


def write_includes(folder: Path) -> Path:
    """One `<corner>.spice` per corner under folder/corners; returns that folder."""
    out = folder / "corners"
    out.mkdir(parents=True, exist_ok=True)
    for corner in load().values():
        (out / f"{corner.name}.spice").write_text(corner.spice())
    return out
