"""Grading a class of synthetic tiny_rc teams: CSV scores and messages, isolation, timeouts, faults."""
import csv
import os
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
