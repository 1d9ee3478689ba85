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
