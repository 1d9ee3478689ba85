"""Score a team's lab-4 hand-in (results.yaml) against our measurement of their VCO.

The team hands in their VCO (xschem/vco.sch) and results.yaml with their own numbers:

    f0_hz: 5.0e9             # oscillation frequency at Vtune 0.6 V, typ
    v_amp_v: 0.5             # differential tank amplitude (peak) used for P_sig
    rp_ohm: 2000             # differential tank parallel resistance
    q_loaded: 9.0            # tank Q used in Leeson
    noise_factor: 6.0        # F from .noise (linear, not dB)
    l_1mhz_dbc_hz: -108.0    # Leeson at 1 MHz offset
    p_dc_w: 4.5e-3           # supply power of the core
    fom_db: -186.0
    jitter_fl5mhz_s: 40e-15  # eq. (9) of winkler..._osc.txt line 119, fL = 5 MHz

We measure the same figures with vco_tb-noise.sch (typ corner). Each item scores its points when the
team's value agrees with ours within the stated tolerance; the phase-noise limit is judged on OUR number.
Tolerances: 2 dB on L and FoM (Leeson inputs differ by method: where the tank is probed, Q from
bandwidth or phase slope), 1.5 dB on F, 15 % on Q and Rp, 2 % on f0, 20 % on the amplitude, and the
team's jitter must follow from their own L by eq. (9) within 3 % (arithmetic, not measurement).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
from ubrio import phasenoise  # noqa: E402

L_LIMIT_DBC_HZ = -102.0   # spec/specification.yaml row phase_noise_dbc_hz
F_LOOP_HZ = 5e6
DF_HZ = 1e6

# key: (kind, tolerance, points); kind 'db' = absolute difference, 'rel' = relative difference
ITEMS = {
    "f0_hz": ("rel", 0.02, 1),
    "v_amp_v": ("rel", 0.20, 1),
    "q_loaded": ("rel", 0.15, 1),
    "rp_ohm": ("rel", 0.15, 1),
    "noise_factor": ("db", 1.5, 2),
    "l_1mhz_dbc_hz": ("db", 2.0, 3),
    "fom_db": ("db", 2.0, 1),
}
POINTS_JITTER = 1
POINTS_LIMIT = 2


def _diff(kind: str, team: float, ours: float) -> float:
    if kind == "rel":
        return abs(team - ours) / abs(ours)
    if kind == "db_of_linear":
        return abs(10 * math.log10(team / ours))
    return abs(team - ours)


def score(team: dict, ours: dict) -> dict:
    """Returns {'rows': [...], 'points': x, 'max_points': y}; missing team values score 0."""
    rows, total, max_total = [], 0.0, 0.0
    for key, (kind, tol, pts) in ITEMS.items():
        max_total += pts
        t, o = team.get(key), ours.get(key)
        if t is None or o is None:
            rows.append({"item": key, "team": t, "ours": o, "ok": False, "why": "missing"})
            continue
        # F is linear in the file; compare it in dB
        d = _diff("db_of_linear" if key == "noise_factor" else kind, float(t), float(o))
        ok = d <= tol
        total += pts if ok else 0
        rows.append({"item": key, "team": t, "ours": o, "diff": d, "tol": tol, "ok": ok})
    # jitter: consistency of the team's own numbers with eq. (9)
    max_total += POINTS_JITTER
    j, l, f0 = team.get("jitter_fl5mhz_s"), team.get("l_1mhz_dbc_hz"), team.get("f0_hz")
    if None not in (j, l, f0):
        j_eq9 = phasenoise.jitter_first_order_s(DF_HZ, float(f0), float(l), F_LOOP_HZ)
        ok = abs(float(j) - j_eq9) / j_eq9 <= 0.03
        total += POINTS_JITTER if ok else 0
        rows.append({"item": "jitter_fl5mhz_s", "team": j, "ours": ours.get("jitter_fl5mhz_s"),
                     "eq9_from_team_L": j_eq9, "ok": ok})
    else:
        rows.append({"item": "jitter_fl5mhz_s", "team": j, "ok": False, "why": "missing"})
    # the spec limit, on our measurement (worst corner when given)
    max_total += POINTS_LIMIT
    l_ours = ours.get("l_1mhz_worst_dbc_hz", ours.get("l_1mhz_dbc_hz"))
    ok = l_ours is not None and l_ours <= L_LIMIT_DBC_HZ
    total += POINTS_LIMIT if ok else 0
    rows.append({"item": "phase_noise_limit", "ours": l_ours, "limit": L_LIMIT_DBC_HZ, "ok": ok})
    return {"rows": rows, "points": total, "max_points": max_total}


def main() -> None:
    if len(sys.argv) != 3:
        sys.exit("usage: score.py team/results.yaml ours.yaml")
    team = yaml.safe_load(Path(sys.argv[1]).read_text())
    ours = yaml.safe_load(Path(sys.argv[2]).read_text())
    s = score(team, ours)
    for r in s["rows"]:
        print(("PASS " if r["ok"] else "FAIL ") + str(r))
    print(f"points {s['points']:g} / {s['max_points']:g}")


if __name__ == "__main__":
    main()
