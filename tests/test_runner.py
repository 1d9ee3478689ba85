"""The datasheet runner on a tiny datasheet of our own: pass, a tightened limit fails, errors fail loudly."""
import math
import shutil
import subprocess
import sys

import yaml

from conftest import CASES, REPO
from ubrio import datasheet, judge, netlist, runner, spec

SHEET = CASES / "tiny_rc" / "cace" / "rcfilter.yaml"
# Hand value at typ: 1/(2 pi 1355 ohm 151.6 fF) = 775 MHz
F3DB_HAND_HZ = 1 / (2 * math.pi * 1355 * 151.6e-15)


def _case_copy(tmp_path, edit=None):
    dst = tmp_path / "tiny_rc"
    shutil.copytree(CASES / "tiny_rc", dst)
    sheet = dst / "cace" / "rcfilter.yaml"
    if edit:
        data = yaml.safe_load(sheet.read_text())
        edit(data)
        sheet.write_text(yaml.safe_dump(data, sort_keys=False))
    return sheet


def _judge(sheet, tmp_path, **kw):
    results = runner.run_datasheet(sheet, out_dir=tmp_path / "runs", **kw)
    ds = datasheet.load(sheet)
    return ds, judge.judge(ds, results)


def test_condition_expansion():
    assert datasheet.expand_condition({"enumerate": [1, 2]}) == [1, 2]
    assert datasheet.expand_condition({"minimum": 0, "maximum": 1.2, "step": "linear", "stepsize": 0.2}) == \
        [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
    assert datasheet.expand_condition({"minimum": 1, "maximum": 8, "step": "logarithmic"}) == [1, 2, 4, 8]
    assert datasheet.expand_condition({"typical": 27}) == [27]


def test_substitution_escaped_and_expressions():
    text = r"V1 a 0 CACE\{vdd\} ; CACE{vdd} CACE[CACE{vdd} / 2] CACE{x=3}"
    assert netlist.substitute(text, {"vdd": 1.2}) == "V1 a 0 1.2 ; 1.2 0.6 3"


def test_substitution_refuses_code_and_unknown_names():
    for bad in ("CACE[__import__('os').system('true')]", "CACE{nothere}"):
        try:
            netlist.substitute(bad, {})
        except netlist.NetlistError:
            continue
        raise AssertionError(f"accepted {bad}")


def test_tiny_datasheet_passes_at_all_corners(tmp_path):
    ds, verdicts = _judge(SHEET, tmp_path)
    f3db = next(v for v in verdicts if v.limit.name == "f3db")
    assert f3db.passed, judge.table(ds, verdicts)
    assert set(f3db.per_corner) == {"typ", "ff", "ss"}
    typ = f3db.per_corner["typ"][0]
    assert abs(typ / F3DB_HAND_HZ - 1) < 0.02, typ  # within 2 % of the hand value
    # ss (wcs cap and res) is slowest, ff fastest
    assert f3db.per_corner["ss"][0] < typ < f3db.per_corner["ff"][0]
    assert judge.points(ds, verdicts)["f3db"] == (2.0, 2.0)


def test_tightened_limit_fails(tmp_path):
    def tighten(data):
        data["parameters"]["f3db"]["spec"]["f3db"]["maximum"]["value"] = 800e6  # ff reads ~950 MHz
    sheet = _case_copy(tmp_path, tighten)
    ds, verdicts = _judge(sheet, tmp_path)
    f3db = next(v for v in verdicts if v.limit.name == "f3db")
    assert not f3db.passed
    assert judge.points(ds, verdicts)["f3db"] == (0.0, 2.0)
    assert "FAIL" in judge.table(ds, verdicts)


def test_bench_without_figures_is_a_failure(tmp_path):
    sheet = _case_copy(tmp_path)
    tb = sheet.parent / "templates" / "rcfilter_tb-ac.sch"
    tb.write_text(tb.read_text().replace("mag = 0.7071", "mag = 7.0"))  # the measure cannot succeed
    ds, verdicts = _judge(sheet, tmp_path, overrides={"corner": ["typ"]})
    assert not any(v.passed for v in verdicts)
    assert any("figures (a measure failed" in e for v in verdicts for e in v.errors)


def test_missing_block_is_a_failure(tmp_path):
    ds, verdicts = _judge(SHEET, tmp_path, block_dir=tmp_path / "empty", overrides={"corner": ["typ"]})
    assert verdicts and not any(v.passed for v in verdicts)
    assert any("rcfilter.sch not found" in e for v in verdicts for e in v.errors)


def test_hanging_simulation_is_killed(tmp_path):
    sheet = _case_copy(tmp_path)
    tb = sheet.parent / "templates" / "rcfilter_tb-ac.sch"
    tb.write_text(tb.read_text().replace("ac dec 200 1e6 1e10", "tran 1f 1 uic\nac dec 200 1e6 1e10"))
    ds, verdicts = _judge(sheet, tmp_path, overrides={"corner": ["typ"]}, timeout=3)
    assert any("did not finish within 3 s" in e for v in verdicts for e in v.errors)


def test_limit_drift_from_specification_is_reported(tmp_path):
    def tag(data):
        data["parameters"]["f3db"]["spec"]["f3db"]["spec_row"] = "core_current_a"
    sheet = _case_copy(tmp_path, tag)
    ds, verdicts = _judge(sheet, tmp_path, overrides={"corner": ["typ"]})
    f3db = next(v for v in verdicts if v.limit.name == "f3db")
    assert not f3db.passed and any("differs from specification row" in e for e in f3db.errors)


def test_plain_runner_needs_no_cace(tmp_path):
    """The runner works with CACE hidden: importing cace is made impossible in a child process."""
    code = (
        "import sys; sys.modules['cace'] = None\n"
        "from ubrio import runner, judge, datasheet\n"
        f"r = runner.run_datasheet(r'{SHEET}', out_dir=r'{tmp_path / 'runs'}', overrides={{'corner': ['typ']}})\n"
        f"v = judge.judge(datasheet.load(r'{SHEET}'), r)\n"
        "assert all(x.passed for x in v), v\n"
        "print('ok')\n")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 0 and "ok" in out.stdout, out.stderr[-800:]


def test_specification_table_rows_have_brief_and_reason():
    rows = spec.load()
    for key in ("core_current_a", "f_low_hz", "f_high_hz", "tuning_range_pct", "swing_diff_vpp",
                "phase_noise_dbc_hz", "startup_s", "h2_diff_dbc", "area_mm2", "supply_v"):
        assert key in rows and rows[key].brief and rows[key].reason
    assert rows["core_current_a"].maximum == 4e-3
    assert rows["tuning_range_pct"].minimum == 10.0
    assert rows["phase_noise_dbc_hz"].maximum == -102.0
    assert rows["startup_s"].maximum == 20e-9
    assert rows["h2_diff_dbc"].maximum == -30.0
    assert rows["area_mm2"].maximum == 0.25
    assert rows["swing_diff_vpp"].minimum == 0.4
