"""CACE postprocess for lab 2's start-up sweep: margin per tail current and the current where start-up is lost.

The bench's one .data line holds triples ib_NN (A), rz_NN, iz_NN (Re, Im Zin at 5 GHz, ohm); the tank loss is
lab 1's measured Rp (condition rp_tank), seen in series with the port: R = (2/Rp)|Zin|^2.
"""
import math
import re
import sys
from pathlib import Path

try:  # the shared pure functions: installed package, else the repo's src/ (scripts run from a copy under CACE)
    from ubrio import measure_negres as mn
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
    from ubrio import measure_negres as mn  # noqa: E402

MIN_POINTS = 7
# no print(): CACE's captured stdout stalled its run here (seen with cace 2.13.0); figures go back as values


def _first(value):
    return float(value[0] if isinstance(value, (list, tuple)) else value)


def sweep_points(values) -> tuple[list[float], list[complex]]:
    """(tail currents, Zin) from the ib_NN / rz_NN / iz_NN columns, in column order."""
    keys = sorted(k for k in values if re.fullmatch(r"ib_\d+", k))
    ibias = [_first(values[k]) for k in keys]
    zin = [complex(_first(values["rz_" + k[3:]]), _first(values["iz_" + k[3:]])) for k in keys]
    return ibias, zin


def postprocess(values, conditions):
    ibias, zin = sweep_points(values)
    if len(ibias) < MIN_POINTS:
        raise ValueError(f"{len(ibias)} bias points in the sweep, the lab asks for at least {MIN_POINTS}")
    rp = _first(conditions["rp_tank"])
    margin = [mn.startup_margin(z.real, mn.tank_series_loss_ohm(rp, z)) for z in zin]
    i_start = mn.crossing_current_a(ibias, margin)
    table = ", ".join(f"{i * 1e3:.3g} mA: {m:.3g}" for i, m in sorted(zip(ibias, margin)))
    if math.isnan(i_start):
        low = min(zip(ibias, margin))
        why = ("margin stays above 1 down to the lowest current: extend ibias_sweep downwards"
               if low[1] >= 1 else "margin never reaches 1 inside the sweep: the block does not start")
        raise ValueError(f"no start-up crossing: {why} ({table})")
    return {"i_startup": [i_start], "margin_max": [max(margin)]}
