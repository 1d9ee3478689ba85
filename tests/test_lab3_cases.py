"""`ubrio check lab3` on synthetic teams: a good one and one that never starts (short form: typ, start-up + current)."""
import argparse

from conftest import CASES
from ubrio import cli, labs


def _check(team: str, tmp_path):
    args = argparse.Namespace(set=["vtune=0.6"], corners="typ", only=["startup", "current"], jobs=None,
                              timeout=600.0, netlist=None)
    return cli.run_lab(labs.find("lab3"), CASES / team, args, tmp_path)


def test_good_team_starts_and_meets_current(tmp_path):
    passed, earned, possible, text = _check("lab3_good", tmp_path)
    assert passed and earned == possible > 0, text


def test_non_starting_team_loses_startup_points(tmp_path):
    passed, earned, possible, text = _check("lab3_nostart", tmp_path)
    assert not passed and earned < possible, text
    startup_lines = [l for l in text.splitlines() if l.startswith("startup")]
    assert startup_lines and all("FAIL" in l for l in startup_lines), text
    assert "figures (a measure failed" in text or "wrote no figures" in text, text
