import math

import pytest

from ubrio import measure_negres as mn


def test_theory_known_value():
    # gm 10 mS, C1 = C2 = 1 pF at f = 1/(2 pi) GHz -> w = 1e9: -1e-2/(1e18*1e-24) = -10 kohm
    f = 1e9 / (2 * math.pi)
    assert mn.re_zin_theory_ohm(10e-3, f, 1e-12, 1e-12) == pytest.approx(-1e4)


def test_theory_scales_inverse_square_frequency():
    a = mn.re_zin_theory_ohm(12e-3, 5e9, 0.45e-12, 0.49e-12)
    b = mn.re_zin_theory_ohm(12e-3, 10e9, 0.45e-12, 0.49e-12)
    assert a / b == pytest.approx(4.0)
    assert a < 0


def test_loaded_reduces_to_theory_without_conductance():
    z = mn.zin_loaded_ohm(12e-3, 5e9, 0.45e-12, 0.49e-12, 0.0)
    w = 2 * math.pi * 5e9
    assert z.real == pytest.approx(mn.re_zin_theory_ohm(12e-3, 5e9, 0.45e-12, 0.49e-12))
    assert z.imag == pytest.approx(-(1 / 0.45e-12 + 1 / 0.49e-12) / w)


def test_loaded_conductance_makes_it_less_negative():
    th = mn.re_zin_theory_ohm(12e-3, 5e9, 0.45e-12, 0.49e-12)
    z = mn.zin_loaded_ohm(12e-3, 5e9, 0.45e-12, 0.49e-12, 2e-3)
    assert th < z.real < 0


def test_margin():
    assert mn.startup_margin(-30.0, 5.0) == pytest.approx(6.0)
    assert mn.startup_margin(+2.0, 5.0) == pytest.approx(-0.4)
    with pytest.raises(ValueError):
        mn.startup_margin(-30.0, 0.0)


def test_tank_series_loss_gives_the_parallel_loop_gain():
    # port Zin = -57 - j158 ohm against a 2.4 kohm differential tank: margin = -Re(1/Zin) * Rp/2
    zin = complex(-57.0, -158.0)
    r = mn.tank_series_loss_ohm(2400.0, zin)
    assert r == pytest.approx(2 / 2400.0 * (57.0**2 + 158.0**2))
    assert mn.startup_margin(zin.real, r) == pytest.approx(-(1 / zin).real * 2400.0 / 2)
    with pytest.raises(ValueError):
        mn.tank_series_loss_ohm(0.0, zin)


def test_series_loss_from_q():
    # 1 nH at 5 GHz: wL = 31.4 ohm; Q 10 -> 3.14 ohm
    assert mn.series_loss_from_q_ohm(1e-9, 10.0, 5e9) == pytest.approx(math.pi)


def test_crossing_interpolates_and_sorts():
    i = [4e-3, 1e-3, 2e-3, 0.5e-3]
    m = [8.0, 2.0, 4.0, 0.5]
    # between 0.5 mA (0.5) and 1 mA (2.0): 0.5e-3 + 0.5/1.5*0.5e-3
    assert mn.crossing_current_a(i, m) == pytest.approx(0.5e-3 + 0.5e-3 / 3)


def test_crossing_outside_sweep_is_nan():
    assert math.isnan(mn.crossing_current_a([1e-3, 2e-3], [3.0, 5.0]))
    assert math.isnan(mn.crossing_current_a([1e-3, 2e-3], [0.1, 0.5]))


# --- the lab-2 datasheet on the good and bad team cases (simulates: ~3 s each) ---
from pathlib import Path  # noqa: E402

from ubrio import datasheet, judge, runner  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
SHEET = REPO / "labs" / "lab2_negres" / "cace" / "negres.yaml"


def _run(case, tmp_path):
    results = runner.run_datasheet(SHEET, block_dir=REPO / "tests" / "cases" / case, out_dir=tmp_path / case)
    ds = datasheet.load(SHEET)
    return {(v.parameter, v.limit.name): v for v in judge.judge(ds, results)}


def test_lab2_good_case_meets_every_limit(tmp_path):
    v = _run("lab2_good", tmp_path)
    bad = [f"{p}/{n}: {x.worst_min}..{x.worst_max} {x.errors}" for (p, n), x in v.items() if not x.passed]
    assert not bad, bad
    assert v[("zin_5ghz", "re_zin")].worst_max <= -20.0
    assert 0.45 <= v[("zin_5ghz", "theory_ratio")].worst_min <= v[("zin_5ghz", "theory_ratio")].worst_max <= 1.0
    assert v[("startup_current", "i_startup")].worst_max <= 0.5e-3
    assert v[("zin_5ghz", "margin")].worst_min >= 2.0  # against lab 1's tank Rp, varactors included
    assert set(v[("zin_5ghz", "re_zin")].per_corner) == {"typ", "ff", "ss"}


def test_lab2_bad_case_without_c2_fails_clearly(tmp_path):
    v = _run("lab2_bad", tmp_path)
    assert v[("zin_5ghz", "re_zin")].worst_min > 0  # no capacitive divider: the port is not negative
    assert not v[("zin_5ghz", "re_zin")].passed
    assert not v[("startup_current", "i_startup")].passed
    assert any("does not start" in e for e in v[("startup_current", "i_startup")].errors)
