"""Judging measured values against the datasheet limits, and the table course staff read."""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import datasheet, simulate, spec

SI = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
PLAIN_UNITS = {"%", "dB", "dBc", "dBc/Hz", "mm2", "", "V/V", "ratio"}


def fmt(value: float | None, unit: str) -> str:
    if value is None:
        return "-"
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    if unit in PLAIN_UNITS or value == 0:
        return f"{value:.4g} {unit}".strip()
    for scale, prefix in SI:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


@dataclass
class Verdict:
    parameter: str
    limit: datasheet.Limit
    worst_min: float | None
    worst_max: float | None
    mean: float | None
    count: int
    errors: list[str]
    passed: bool
    brief: str
    per_corner: dict[str, tuple[float, float]]

    @property
    def margin(self) -> float | None:
        """Distance from the nearest limit, in the row's unit (positive = inside)."""
        margins = []
        if self.limit.minimum is not None and self.worst_min is not None:
            margins.append(self.worst_min - self.limit.minimum)
        if self.limit.maximum is not None and self.worst_max is not None:
            margins.append(self.limit.maximum - self.worst_max)
        return min(margins) if margins else None


def judge(ds: datasheet.Datasheet, results: dict[str, list[simulate.Run]]) -> list[Verdict]:
    rows = spec.load()
    verdicts = []
    for param in ds.parameters:
        runs = results.get(param.name)
        if runs is None:
            continue
        errors = [f"[{r.conditions.get('corner', '')} #{r.index}] {r.error}" for r in runs if r.error]
        for limit in param.limits:
            values = [r.values[limit.name] for r in runs if limit.name in r.values]
            errs = list(errors)
            if not errors and len(values) < len(runs):
                errs.append(f"{limit.name} missing from {len(runs) - len(values)} run(s)")
            if (why := spec.drift(limit, rows)) is not None:
                errs.append(why)
            finite = [v for v in values if not math.isnan(v)]
            if len(finite) < len(values):
                errs.append(f"{limit.name} is nan in {len(values) - len(finite)} run(s)")
            lo = min(finite) if finite else None
            hi = max(finite) if finite else None
            ok = not errs and bool(finite)
            if ok and limit.minimum is not None:
                ok = lo >= limit.minimum
            if ok and limit.maximum is not None:
                ok = hi <= limit.maximum
            brief = rows[limit.spec_row].brief if limit.spec_row in rows else ""
            by_corner: dict[str, list[float]] = {}
            for r in runs:
                value = r.values.get(limit.name)
                if value is not None and not math.isnan(value):
                    by_corner.setdefault(str(r.conditions.get("corner", "-")), []).append(value)
            verdicts.append(Verdict(param.name, limit, lo, hi, sum(finite) / len(finite) if finite else None,
                                    len(runs), errs, ok, brief,
                                    {c: (min(v), max(v)) for c, v in by_corner.items()}))
    return verdicts


def points(ds: datasheet.Datasheet, verdicts: list[Verdict]) -> dict[str, tuple[float, float]]:
    """Per parameter (earned, possible): all of a parameter's limits must pass to earn its points."""
    out = {}
    for param in ds.parameters:
        mine = [v for v in verdicts if v.parameter == param.name]
        if mine:
            out[param.name] = (param.points if all(v.passed for v in mine) else 0.0, param.points)
    return out


def table(ds: datasheet.Datasheet, verdicts: list[Verdict]) -> str:
    """Every figure beside its limit and the brief's figure; errors in plain words under the table."""
    head = (f"{'parameter':<22} {'figure':<30} {'min seen':>12} {'max seen':>12} {'limit':>18} {'brief':>26}"
            f"  verdict  per corner (min..max)")
    lines = [f"{ds.name}: {ds.description}".strip(), head, "-" * len(head)]
    for v in verdicts:
        lim = v.limit
        limit_text = " ".join(t for t in (f">= {fmt(lim.minimum, lim.unit)}" if lim.minimum is not None else "",
                                          f"<= {fmt(lim.maximum, lim.unit)}" if lim.maximum is not None else "") if t) or "report"
        lines.append(f"{v.parameter:<22} {lim.display[:30]:<30} {fmt(v.worst_min, lim.unit):>12} "
                     f"{fmt(v.worst_max, lim.unit):>12} {limit_text:>18} {v.brief[:26]:>26}  "
                     f"{'PASS' if v.passed else 'FAIL':<7}  " + ", ".join(
                         f"{c} {fmt(a, lim.unit)}" + ("" if a == b else f"..{fmt(b, lim.unit)}")
                         for c, (a, b) in v.per_corner.items()))
    problems = sorted({e for v in verdicts for e in v.errors})
    if problems:
        lines.append("problems:")
        lines += [f"  - {p}" for p in problems]
    pts = points(ds, verdicts)
    earned, possible = sum(e for e, _ in pts.values()), sum(p for _, p in pts.values())
    verdict = "PASS" if all(v.passed for v in verdicts) and verdicts else "FAIL"
    lines.append(f"points {earned:g}/{possible:g}   verdict {verdict}")
    return "\n".join(lines)
