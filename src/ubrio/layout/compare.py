"""Pre- vs post-layout table from two finished runs of the lab-3 benches (run folders of
ubrio.layout.post / ubrio ref lab5): every limited figure per corner, worst over the other
conditions (Vtune), with the post-layout margin to its limit (positive = inside).

    python -m ubrio.layout.compare PRE_DIR POST_DIR [PARAM ...]
"""
from __future__ import annotations

import sys
from pathlib import Path

from ubrio import datasheet, judge
from ubrio.layout.post import LAB3_SHEET


def read_runs(run_dir: Path, param: datasheet.Parameter) -> list[tuple[dict, dict]]:
    """(conditions, {variable: value}) of each finished condition set; missing runs give {}."""
    out = []
    for i, cond in enumerate(param.condition_sets()):
        files = list((run_dir / param.name / str(i)).glob("*.data"))
        vals = {}
        if files:
            nums = files[0].read_text().split()
            vals = {v: float(x) for v, x in zip(param.variables, nums) if v}
        out.append((cond, vals))
    return out


def worst(values: list[float], lim: datasheet.Limit) -> float | None:
    if not values:
        return None
    return min(values) if lim.minimum is not None else max(values)


def table(pre: Path, post: Path, params: list[str] | None = None, corners=("typ", "ff", "ss")) -> str:
    ds = datasheet.load(LAB3_SHEET)
    lines = [f"| figure | limit | corner | pre-layout | post-layout | post margin |",
             "| --- | --- | --- | --- | --- | --- |"]
    for p in ds.parameters:
        if params and p.name not in params:
            continue
        pc = dict(p.conditions)
        if "corner" in pc and pc["corner"] != ["mc"]:
            p.conditions["corner"] = list(corners)
        a, b = read_runs(pre, p), read_runs(post, p)
        for lim in p.limits:
            if lim.minimum is None and lim.maximum is None:
                continue
            bound = lim.minimum if lim.minimum is not None else lim.maximum
            text = (">= " if lim.minimum is not None else "<= ") + judge.fmt(bound, lim.unit)
            for corner in dict.fromkeys(c.get("corner", "-") for c, _ in a):
                va = [v[lim.name] for c, v in a if c.get("corner") == corner and lim.name in v]
                vb = [v[lim.name] for c, v in b if c.get("corner") == corner and lim.name in v]
                n = sum(c.get("corner") == corner for c, _ in a)
                wa, wb = worst(va, lim), worst(vb, lim)
                miss = lambda v: "" if len(v) == n else f" ({n - len(v)} of {n} gave no figure)"  # noqa: E731
                margin = None if wb is None else (wb - bound if lim.minimum is not None else bound - wb)
                lines.append(f"| {p.name}.{lim.name} | {text} | {corner} | {judge.fmt(wa, lim.unit)}{miss(va)} | "
                             f"{judge.fmt(wb, lim.unit)}{miss(vb)} | "
                             f"{'-' if margin is None else judge.fmt(margin, lim.unit)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:] or None))
