"""CACE postprocess for lab 2: theory comparison, start-up margin (tank loss from lab 1: condition rp_tank), start-up current.

Interface: postprocess(values, conditions) -> dict of lists (CACE `tool.ngspice.script`).
With `collate: ibias`, values hold one entry per bias current and conditions['ibias'] the list.
"""
import math
import sys
from pathlib import Path

try:  # the shared pure functions: installed package, else the repo's src/ (scripts run from a copy under CACE)
    from ubrio import measure_negres as mn
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
    from ubrio import measure_negres as mn  # noqa: E402

F_HZ = 5e9


def postprocess(values, conditions):
    n = len(values["re_zin"])
    ibias = conditions.get("ibias")
    ibias = [float(x) for x in (ibias if isinstance(ibias, (list, tuple)) else [ibias] * n)]
    rp = conditions.get("rp_tank")
    rp = float(rp[0] if isinstance(rp, (list, tuple)) else rp)
    re_th, ratio, margin, r_tank = [], [], [], []
    for k in range(n):
        th = mn.re_zin_theory_ohm(values["gm"][k], F_HZ, values["c1_eff"][k], values["c2_eff"][k])
        re_th.append(th)
        ratio.append(values["re_zin"][k] / th)
        # lab 1's tank (Rp, varactors included) as a series loss at this port
        r_tank.append(mn.tank_series_loss_ohm(rp, complex(values["re_zin"][k], values["im_zin"][k])))
        margin.append(mn.startup_margin(values["re_zin"][k], r_tank[-1]))
    out = {"re_theory": re_th, "theory_ratio": ratio, "margin": margin, "r_tank": r_tank}
    if n > 1:
        i_start = mn.crossing_current_a(ibias, margin)
        out["i_startup"] = [i_start] if not math.isnan(i_start) else []
    return out
