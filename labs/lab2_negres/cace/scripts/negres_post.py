"""CACE postprocess for lab 2: theory comparison, start-up margin, start-up current.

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
    re_th, ratio, margin = [], [], []
    for k in range(n):
        th = mn.re_zin_theory_ohm(values["gm"][k], F_HZ, values["c1_eff"][k], values["c2_eff"][k])
        re_th.append(th)
        ratio.append(values["re_zin"][k] / th)
        margin.append(mn.startup_margin(values["re_zin"][k], values["r_tank"][k]))
    out = {"re_theory": re_th, "theory_ratio": ratio, "margin": margin}
    if n > 1:
        i_start = mn.crossing_current_a(ibias, margin)
        out["i_startup"] = [i_start] if not math.isnan(i_start) else []
    return out
