"""Reading a CACE 5.x datasheet: parameters, limits, points and the condition sets to simulate."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml


@dataclass(frozen=True)
class Limit:
    """One result variable's spec: None where the datasheet sets no limit ('any' or absent)."""
    name: str
    display: str
    unit: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    spec_row: str | None = None  # key into spec/specification.yaml, where the row comes from the brief


@dataclass
class Parameter:
    name: str
    display: str
    template: str
    variables: list[str | None]
    limits: list[Limit]
    conditions: dict[str, list]
    points: float = 0.0
    script: str | None = None
    script_variables: list[str | None] = field(default_factory=list)
    collate: str | None = None

    def condition_sets(self) -> list[dict]:
        """Cross product of all conditions, in a stable order (N = index)."""
        names = sorted(self.conditions)
        return [dict(zip(names, combo)) for combo in itertools.product(*(self.conditions[n] for n in names))]


@dataclass
class Datasheet:
    path: Path
    name: str
    description: str
    pins: list[str]
    parameters: list[Parameter]

    @property
    def root(self) -> Path:
        return self.path.parent

    def templates_dir(self) -> Path:
        return self.root / "templates"

    def scripts_dir(self) -> Path:
        return self.root / "scripts"


def _number(value) -> float | None:
    if value is None or value == "any":
        return None
    return float(value)


def expand_condition(cond: dict) -> list:
    """CACE condition values: enumerate, or min/typ/max, or a linear/log step from min to max."""
    if "enumerate" in cond:
        values = cond["enumerate"]
        return list(values.split()) if isinstance(values, str) else list(values)
    if "step" in cond and "minimum" in cond and "maximum" in cond:
        lo, hi = float(cond["minimum"]), float(cond["maximum"])
        if cond["step"] == "logarithmic":
            factor = float(cond.get("stepsize", 2))
            values = list(lo * factor ** np.arange(int(np.floor(np.log(hi / lo) / np.log(factor) + 1e-9)) + 1))
        else:
            step = float(cond.get("stepsize", 1))
            values = list(np.round(np.arange(lo, hi + step / 2, step), 12))
        if values[-1] < hi * (1 - 1e-12):
            values.append(hi)
        return [float(v) for v in values]
    if "typical" in cond:
        return [cond["typical"]]
    return [v for k in ("minimum", "maximum") if (v := cond.get(k)) is not None]


def _limits(param_name: str, spec: dict, param: dict) -> list[Limit]:
    limits = []
    for name, row in (spec or {}).items():
        row = row or {}
        def lim(key):
            entry = row.get(key)
            return _number(entry.get("value") if isinstance(entry, dict) else entry)
        limits.append(Limit(name=name, display=row.get("display", param.get("display", name)),
                            unit=row.get("unit", param.get("unit", "")), minimum=lim("minimum"),
                            typical=lim("typical"), maximum=lim("maximum"), spec_row=row.get("spec_row")))
    return limits


def load(path: Path) -> Datasheet:
    path = Path(path)
    data = yaml.safe_load(path.read_text())
    defaults = data.get("default_conditions") or {}
    params = []
    for pname, p in (data.get("parameters") or {}).items():
        tool = p.get("tool") or {}
        ngspice = tool.get("ngspice") if isinstance(tool, dict) else None
        if not ngspice:
            continue  # layout/physical parameters are judged by their own flows
        merged = {**defaults, **(p.get("conditions") or {})}
        conditions = {name: expand_condition(c or {}) for name, c in merged.items()}
        conditions = {k: v for k, v in conditions.items() if v}
        params.append(Parameter(
            name=pname, display=p.get("display", pname), template=ngspice["template"],
            variables=list(ngspice.get("variables") or []), limits=_limits(pname, p.get("spec"), p),
            conditions=conditions, points=float(p.get("points", 0)), script=ngspice.get("script"),
            script_variables=list(ngspice.get("script_variables") or []), collate=ngspice.get("collate")))
    return Datasheet(path=path, name=data["name"], description=data.get("description", ""),
                     pins=list((data.get("pins") or {}).keys()), parameters=params)
