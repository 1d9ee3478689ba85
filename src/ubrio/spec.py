"""The specification table (spec/specification.yaml): the single source of limits."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import env

SPEC_FILE = env.REPO / "spec" / "specification.yaml"


@dataclass(frozen=True)
class Row:
    key: str
    display: str
    brief: str
    unit: str
    minimum: float | None
    maximum: float | None
    typical: float | None
    reason: str


def _num(value) -> float | None:
    return None if value is None else float(value)  # YAML reads 5.0e9 (no exponent sign) as text


def load(path: Path = SPEC_FILE) -> dict[str, Row]:
    rows = yaml.safe_load(Path(path).read_text())["rows"]
    return {key: Row(key=key, display=r["display"], brief=str(r["brief"]), unit=r["unit"],
                     minimum=_num(r.get("minimum")), maximum=_num(r.get("maximum")), typical=_num(r.get("typical")),
                     reason=r["reason"]) for key, r in rows.items()}


def drift(limit, rows: dict[str, Row]) -> str | None:
    """Why a datasheet limit disagrees with its specification row (None when it agrees)."""
    if limit.spec_row is None:
        return None
    row = rows.get(limit.spec_row)
    if row is None:
        return f"{limit.name}: spec_row '{limit.spec_row}' is not in the specification table"
    for key in ("minimum", "maximum"):
        ours, table = getattr(limit, key), getattr(row, key)
        if (ours is None) != (table is None) or (ours is not None and abs(ours - table) > 1e-12 * max(1, abs(table))):
            return f"{limit.name}: datasheet {key} {ours} differs from specification row {row.key} ({table})"
    return None
