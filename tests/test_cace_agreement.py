"""Our runner and CACE itself give the same verdict and values on the same datasheet."""
from conftest import CASES
from ubrio import cace_bridge, datasheet, judge, runner

SHEET = CASES / "tiny_rc" / "cace" / "rcfilter.yaml"
TOLERANCE = 1e-3  # both run the same deck through the same ngspice; CACE prints 6 significant digits


def test_cace_and_runner_agree(tmp_path):
    ours_runs = runner.run_datasheet(SHEET, out_dir=tmp_path / "ours")
    ds = datasheet.load(SHEET)
    ours = {v.limit.name: v for v in judge.judge(ds, ours_runs)}
    theirs = cace_bridge.run(SHEET, tmp_path / "cace")
    assert theirs["f3db"]["status"] == ("pass" if ours["f3db"].passed else "fail")
    assert abs(theirs["f3db"]["min"] / ours["f3db"].worst_min - 1) < TOLERANCE
    assert abs(theirs["f3db"]["max"] / ours["f3db"].worst_max - 1) < TOLERANCE
