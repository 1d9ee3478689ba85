"""CACE postprocess for lab 2's start-up sweep: margin per tail current and the current where start-up is lost.

Reads the bench's <filename>_<N>_sweep.txt (lines: ibias_A re_zin_ohm) and the run's tank loss r_tank.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
from ubrio import measure_negres as mn  # noqa: E402


def read_sweep(path: Path) -> tuple[list[float], list[float]]:
    ibias, re_zin = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            ibias.append(float(fields[0]))
            re_zin.append(float(fields[1]))
    return ibias, re_zin


def postprocess(values, conditions):
    path = Path(conditions["simpath"]) / f"{conditions['filename']}_{conditions['N']}_sweep.txt"
    if not path.is_file():
        raise ValueError(f"sweep file {path.name} missing: the bench stopped before the current sweep")
    ibias, re_zin = read_sweep(path)
    if len(ibias) < 7:
        raise ValueError(f"{path.name}: {len(ibias)} bias points, the lab asks for at least 7")
    r_tank = values["r_tank"][0]
    margin = [mn.startup_margin(r, r_tank) for r in re_zin]
    i_start = mn.crossing_current_a(ibias, margin)
    table = ", ".join(f"{i * 1e3:.3g} mA: {m:.3g}" for i, m in sorted(zip(ibias, margin)))
    print(f"[{conditions.get('corner')}] R_tank {r_tank:.3g} ohm; margin {table}")
    if math.isnan(i_start):
        low = min(zip(ibias, margin))
        why = ("margin stays above 1 down to the lowest current: extend ibias_sweep downwards"
               if low[1] >= 1 else "margin never reaches 1 inside the sweep: the block does not start")
        raise ValueError(f"no start-up crossing: {why} ({table})")
    return {"i_startup": [i_start], "margin_max": [max(margin)]}
