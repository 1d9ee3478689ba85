"""Grading a class of synthetic tiny_rc teams: CSV scores and messages, isolation, timeouts, faults."""
import csv
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES
from ubrio import faults, grade

LAB = grade.resolve_lab(str(CASES / "tiny_rc"))
TEAMS = CASES / "grading" / "rc"


def _rows(path: Path) -> dict[str, dict]:
    with open(path, newline="") as f:
        return {r["team"]: r for r in csv.DictReader(f)}


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    root = tmp_path_factory.mktemp("class")
    saved = os.environ.get("UBRIO_BUILD")
    os.environ["UBRIO_BUILD"] = str(root / "build")  # module scope: monkeypatch is per test
    klass = root / "submissions"
    shutil.copytree(TEAMS, klass)
    shutil.copytree(TEAMS / "good", klass / "huge")  # a good block beside a huge file (sparse: costs no disk)
    with open(klass / "huge" / "waves.raw", "wb") as f:
        f.truncate(300_000_000)
    try:
        results, out = grade.grade_all(LAB, klass, jobs=8, timeout=2, team_timeout=40, progress=False)
        yield results, out, klass
    finally:
        if saved is None:
            os.environ.pop("UBRIO_BUILD", None)
        else:
            os.environ["UBRIO_BUILD"] = saved


def test_csv_written_beside_the_class(graded):
    results, out, klass = graded
    assert out == klass.parent / "grades-tiny_rc.csv"
    head = out.read_text().splitlines()[0].split(",")
    assert head[:2] == ["team", "status"] and head[-4:] == ["total", "possible", "errors", "warnings"]
    assert "f3db.f3db.min" in head and "f3db.points" in head
    assert not list(out.parent.glob(".grades-*.tmp"))


def test_good_teams_score_full_with_measured_figures(graded):
    rows = _rows(graded[1])
    for team in ("good", "nested"):
        r = rows[team]
        assert (r["status"], r["total"], r["possible"]) == ("ok", "2", "2"), r
        # hand value 775 MHz at typ; the corners span it; limits 600 MHz .. 1 GHz
        assert 600e6 <= float(r["f3db.f3db.min"]) < 775e6 < float(r["f3db.f3db.max"]) <= 1e9
    assert "extra file" in rows["good"]["warnings"]


def test_fault_loses_points_with_figure(graded):
    r = _rows(graded[1])["fault"]
    assert r["status"] == "ok" and r["total"] == "0"
    assert float(r["f3db.f3db.max"]) > 1e9  # C/4: f3dB about 4x the reference, above the 1 GHz maximum


@pytest.mark.parametrize("team,words", [("missing", "missing rcfilter.sym"), ("pins", "differ from the reference"),
                                        ("pinorder", "pin order"), ("garbage", "not an xschem schematic"),
                                        ("shell", ".control"), ("include", "/etc/passwd"), ("tcl", "Tcl"),
                                        ("ideal", "ideal element"), ("letter", "letter R"),
                                        ("huge", "exceeds the")])
def test_rejected_teams_zero_with_reason(graded, team, words):
    r = _rows(graded[1])[team]
    assert (r["status"], r["total"], r["f3db.points"]) == ("rejected", "0", "0"), r
    assert words in r["errors"]


def test_hang_hits_the_simulation_timeout_and_others_finish(graded):
    results, out, _ = graded
    r = _rows(out)["hang"]
    assert r["status"] == "ok" and r["total"] == "0"
    assert "did not finish within 2 s" in r["errors"]
    assert len(results) == len(_rows(out)) == 14


def test_team_wall_timeout_kills_everything(tmp_path, monkeypatch):
    monkeypatch.setenv("UBRIO_BUILD", str(tmp_path / "build"))
    klass = tmp_path / "k"
    klass.mkdir()
    shutil.copytree(TEAMS / "hang", klass / "hang")
    shutil.copytree(TEAMS / "good", klass / "good")
    results, out = grade.grade_all(LAB, klass, out=tmp_path / "g.csv", jobs=2, timeout=60, team_timeout=4,
                                   progress=False, keep=True)
    rows = _rows(out)
    assert rows["hang"]["status"] == "timeout" and "wall limit of 4 s" in rows["hang"]["errors"]
    assert (rows["hang"]["total"], rows["hang"]["possible"]) == ("0", "2")  # possible points even when stopped
    assert rows["good"]["total"] == "2"
    scratch = str((tmp_path / "build").resolve())
    for entry in Path("/proc").iterdir():  # no ngspice of ours left running
        if entry.name.isdigit():
            try:
                assert not os.readlink(entry / "cwd").startswith(scratch)
            except OSError:
                pass


def test_rerun_replaces_csv(tmp_path, monkeypatch):
    monkeypatch.setenv("UBRIO_BUILD", str(tmp_path / "build"))
    klass = tmp_path / "k"
    klass.mkdir()
    shutil.copytree(TEAMS / "good", klass / "a")
    out = tmp_path / "g.csv"
    out.write_text("stale\n")
    grade.grade_all(LAB, klass, out=out, jobs=1, timeout=30, progress=False)
    first = out.read_text()
    (klass / "a" / "rcfilter.sch").write_text((TEAMS / "fault" / "rcfilter.sch").read_text())
    grade.grade_all(LAB, klass, out=out, jobs=1, timeout=30, progress=False)
    assert _rows(out)["a"]["total"] == "0" and "stale" not in first
    assert not any((tmp_path / "build" / "grade").rglob("*.data"))  # scratch folders removed


def test_plant_edits():
    text = (CASES / "tiny_rc" / "xschem" / "rcfilter.sch").read_text()
    out = faults.plant(text, faults.scale("C1", 0.5, "w", "l"))
    assert "name=C1 model=cap_cmim w=5e-06 l=5e-06" in out
    assert "name=R1" not in faults.plant(text, (faults.Edit("R1", "remove"),))
    assert "w=2u" in faults.plant(text.replace("w=1e-6", "w=4u"), faults.scale("R1", 0.5, "w")).replace("2e-06", "2u")
    with pytest.raises(faults.PlantError):
        faults.plant(text, (faults.Edit("C9", "remove"),))
    with pytest.raises(faults.PlantError):
        faults.plant(text, (faults.Edit("C1", "scale", "nope", 2),))
    assert faults.to_float("10meg") == 1e7 and faults.to_float("1.5u") == 1.5e-6


def test_tiny_rc_faults_caught(tmp_path, monkeypatch):
    monkeypatch.setenv("UBRIO_BUILD", str(tmp_path / "build"))
    fl = faults.faults_for("tiny_rc", "tiny_rc")
    base, outcomes = faults.run_faults(LAB.folder, fl, timeout=30)
    assert base[0] == base[1] == 2
    assert all(o.caught for o in outcomes)
    assert outcomes[0].rows == ["f3db.f3db"]


def test_csv_cells_are_never_formulas():
    text = grade.csv_text(LAB, [grade.TeamResult(team="=HYPERLINK(1)", status="rejected", possible=2,
                                                 errors=["@x", "line\nbreak"])])
    row = list(csv.reader(text.splitlines()))[1]
    assert row[0] == "'=HYPERLINK(1)" and row[-2] == "'@x | line break"


# ---------------------------------------------------------------- the lab-3 class (tests/cases/grading/lab3)
# Short form in the suite: typ only, parameters current + startup + tuning (6 of the 13 points), Vtune 0.6 V
# for the start-up bench: 3 simulations per team, the same form as the recorded class CSV
# tests/cases/grading/lab3.expected.csv, written by
#   ubrio grade lab3 tests/cases/grading/lab3 --corners typ --set vtune=0.6 --only current startup tuning \
#         --timeout 300 --team-timeout 1200 --out tests/cases/grading/lab3.expected.csv
# The hang team is graded on its own below (one run, a short timeout), so it does not hold the class up.

LAB3 = grade.resolve_lab("lab3")
LAB3_TEAMS = CASES / "grading" / "lab3"
LAB3_EXPECTED_CSV = CASES / "grading" / "lab3.expected.csv"
LAB3_SHORT = dict(corners=["typ"], only=["current", "startup", "tuning"], overrides={"vtune": [0.6]})
LAB3_EXPECTED = {   # team: (status, current.points, startup.points, tuning.points, total) of 6 possible
    "good": ("ok", "1", "2", "3", "6"),
    "c1_quarter": ("ok", "1", "2", "0", "3"),     # still starts; the band moves up (f_low over 5 GHz)
    "varactor_half": ("ok", "1", "2", "0", "3"),  # less tuning C: the band moves up (f_low over 5 GHz)
    "mirror": ("ok", "0", "2", "3", "5"),         # core current over 4 mA
    "c2_removed": ("ok", "1", "0", "0", "1"),     # never starts: no start-up or tuning figure
    "missing": ("rejected", "0", "0", "0", "0"),
    "garbage": ("rejected", "0", "0", "0", "0"),
    "malicious": ("rejected", "0", "0", "0", "0"),
    "ideal": ("rejected", "0", "0", "0", "0"),
}
POINT_COLUMNS = ("status", "current.points", "startup.points", "tuning.points", "total")


@pytest.fixture(scope="module")
def lab3_graded(tmp_path_factory):
    root = tmp_path_factory.mktemp("lab3class")
    saved = os.environ.get("UBRIO_BUILD")
    os.environ["UBRIO_BUILD"] = str(root / "build")
    klass = root / "submissions"
    for team in LAB3_EXPECTED:
        shutil.copytree(LAB3_TEAMS / team, klass / team)
    try:
        # jobs=5: the five simulating teams at once (the four rejected ones take no simulator)
        results, out = grade.grade_all(LAB3, klass, jobs=5, timeout=1800, team_timeout=3600, progress=False,
                                       **LAB3_SHORT)
        yield results, out
    finally:
        if saved is None:
            os.environ.pop("UBRIO_BUILD", None)
        else:
            os.environ["UBRIO_BUILD"] = saved


def test_lab3_class_short_form_scores(lab3_graded):
    rows = _rows(lab3_graded[1])
    assert set(rows) == set(LAB3_EXPECTED)
    got = {t: tuple(r[c] for c in POINT_COLUMNS) for t, r in rows.items()}
    assert got == LAB3_EXPECTED, {t: rows[t]["errors"] for t in rows}
    assert all(r["possible"] == "6" for r in rows.values())
    head = lab3_graded[1].read_text().splitlines()[0]
    assert "swing" not in head and "mc." not in head and "tuning.f_low_hz.max" in head   # only the rows that ran


def test_lab3_class_matches_the_recorded_csv(lab3_graded):
    """Same scores as the recorded CLI run of the whole class (whose hang row is a timeout with 0 points)."""
    rows, recorded = _rows(lab3_graded[1]), _rows(LAB3_EXPECTED_CSV)
    assert recorded["hang"]["total"] == "0" and recorded["hang"]["possible"] == "6"
    assert "did not finish" in recorded["hang"]["errors"] or recorded["hang"]["status"] == "timeout"
    for team, row in rows.items():
        assert [row[c] for c in POINT_COLUMNS + ("possible",)] == \
            [recorded[team][c] for c in POINT_COLUMNS + ("possible",)], team


def test_lab3_class_figures_and_messages(lab3_graded):
    rows = _rows(lab3_graded[1])
    good, mirror, c2 = rows["good"], rows["mirror"], rows["c2_removed"]
    assert float(good["startup.startup_s.max"]) < 20e-9 and float(good["current.idd_op_a.max"]) < 4e-3
    assert float(good["tuning.f_low_hz.max"]) < 5e9 < float(good["tuning.f_high_hz.min"])
    assert "notes.md: extra file" in good["warnings"]          # good/lab3/ layout, notes beside the block
    assert float(rows["c1_quarter"]["tuning.f_low_hz.max"]) > 5e9                 # the band moved up
    assert float(rows["c1_quarter"]["startup.startup_s.max"]) < 20e-9             # ... but it starts
    half = rows["varactor_half"]     # typ: range 10.0 % (just inside), caught by the band edge
    assert float(half["tuning.f_low_hz.max"]) > 5e9 or float(half["tuning.tuning_pct.min"]) < 10
    assert float(mirror["current.idd_op_a.max"]) > 4e-3        # tails mirror 18x IREF instead of 9x
    assert c2["startup.startup_s.max"] == "" and c2["tuning.f_low_hz.max"] == ""
    assert "startup" in c2["errors"] and "tuning" in c2["errors"]
    for team, words in (("missing", "missing vco.sym"), ("garbage", "not an xschem schematic"),
                        ("malicious", ".control"), ("malicious", "/etc/passwd"), ("ideal", "ideal element")):
        assert words in rows[team]["errors"], (team, rows[team]["errors"])


def test_lab3_hang_stopped_by_the_simulation_timeout(tmp_path, monkeypatch):
    """20000 rppd in the block: each run is killed at the per-run timeout and scores zero (current only: 1 run)."""
    monkeypatch.setenv("UBRIO_BUILD", str(tmp_path / "build"))
    klass = tmp_path / "k"
    shutil.copytree(LAB3_TEAMS / "hang", klass / "hang")
    results, out = grade.grade_all(LAB3, klass, out=tmp_path / "g.csv", timeout=20, team_timeout=300,
                                   progress=False, corners=["typ"], only=["current"])
    r = _rows(out)["hang"]
    assert (r["status"], r["total"], r["possible"]) == ("ok", "0", "1"), r
    assert "did not finish within 20 s" in r["errors"]
    assert results[0].seconds < 120


@pytest.mark.parametrize("team", ["c1_quarter", "varactor_half", "mirror", "c2_removed"])
def test_lab3_fault_teams_are_the_planted_faults(team):
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_lab3", CASES / "grading" / "make_lab3.py")
    make = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make)
    assert (LAB3_TEAMS / team / "vco.sch").read_text() == make.fault_text(team)
    assert (LAB3_TEAMS / team / "vco.sym").read_text() == (LAB3.folder / "xschem" / "vco.sym").read_text()


def test_lab3_faults_defined_and_plantable():
    fl = faults.faults_for("lab3", "lab3_vco")
    assert [f.name for f in fl] == ["C1 cut to a quarter", "varactor width halved", "mirror diode halved",
                                    "C2 removed (no start-up)"]
    text = (LAB3.folder / "xschem" / "vco.sch").read_text()
    c1 = faults.plant(text, fl[0].edits)
    for inst in ("C1p", "C1n"):     # w and l halved, whatever the reference's size
        w = float(re.search(rf"name={inst} model=cap_cmim w=(\S+)", text).group(1))
        assert f"name={inst} model=cap_cmim w={w / 2:g} l={w / 2:g}" in c1, inst
    c2 = faults.plant(text, fl[3].edits)
    assert "name=C2p" not in c2 and "name=C2n" not in c2 and "name=C1p" in c2
    assert faults.rows_for("lab3", "lab3_vco") == ["current", "startup", "tuning"]


def test_fault_caught_only_by_timeout_is_flagged():
    timed = faults.Outcome("f", 1, 2, ["a.x"], row_errors={"a.x": ["[typ #0] simulation did not finish within 9 s"]})
    mixed = faults.Outcome("f", 2, 2, ["a.x", "b.y"],
                           row_errors={"a.x": ["[typ #0] simulation did not finish within 9 s"], "b.y": []})
    assert timed.by_timeout and not mixed.by_timeout
    assert "ONLY by a simulation timeout" in faults._rows_text(timed)
