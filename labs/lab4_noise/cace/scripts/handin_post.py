"""Lab-4 hand-in: score the team's results.yaml (in the block folder) against OUR measurement of their VCO.

Runs on the vco_tb-noise bench output (same bench as the phase_noise row, typ corner): our figures come from
vco_noise_post.leeson_from_bench, the team's from <block_dir>/results.yaml, scoring from score.py.
The reference block folder (labs/lab4_noise/xschem) holds no results.yaml: there our own measurement is
scored against itself, which checks the plumbing only (the record says so).
"""
from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import vco_noise_post  # noqa: E402


def _score_module():
    spec = importlib.util.spec_from_file_location("lab4_score", HERE / "score.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["lab4_score"] = mod
    spec.loader.exec_module(mod)
    return mod


def postprocess(values, conditions):
    ours = {k: v[0] for k, v in vco_noise_post.postprocess(values, conditions).items()}
    ours.update(f0_hz=values["f0_hz"][0], v_amp_v=values["v_amp_v"][0])
    hand_in = Path(conditions["block_dir"]) / "results.yaml"
    if hand_in.is_file():
        team, source = yaml.safe_load(hand_in.read_text()) or {}, str(hand_in)
        if not isinstance(team, dict):
            raise ValueError(f"{hand_in.name} is not a mapping of figures")
    else:
        team, source = dict(ours), "none (reference run: our measurement scored against itself)"
    s = _score_module().score(team, ours)
    Path(conditions["simpath"], "handin_score.json").write_text(
        json.dumps({"hand_in": source, "ours": ours, **s}, indent=1, default=str))
    lost = [r["item"] for r in s["rows"] if not r["ok"]]
    print(f"lab4 hand-in {source}: {s['points']:g}/{s['max_points']:g}" + (f", lost: {', '.join(lost)}" if lost else ""))
    return {"handin_points": [float(s["points"])], "handin_points_lost": [float(s["max_points"] - s["points"])]}
