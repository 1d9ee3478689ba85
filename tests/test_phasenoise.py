"""Known-input tests of ubrio.phasenoise (closed forms of winkler_ihp_sige_lna_low_jitter_osc.txt
lines 119, 125, 129 and the worked example at line 146)."""
import numpy as np
import pytest

from ubrio import phasenoise as pn

F0 = 60e9
DF = 1e6
L_1M = -90.0


def test_first_order_example():
    # -90 dBc/Hz at 1 MHz, 60 GHz, fL = 5 MHz: (1e6/60e9) sqrt(1e-9 / (4 pi 5e6)) = 66.5 fs
    # (the reference's "70 fs" at line 146 is this figure rounded).
    sigma = pn.jitter_first_order_s(DF, F0, L_1M, 5e6)
    assert sigma == pytest.approx(66.5e-15, rel=1e-3)
    assert sigma * F0 == pytest.approx(0.0040, abs=0.00005)  # 0.40 % of the period


def test_second_order_closed_form_value():
    sigma = pn.jitter_second_order_s(DF, F0, L_1M, zeta=0.707, f_n_hz=5e6)
    assert sigma == pytest.approx(DF / F0 * np.sqrt(1e-9 / (8 * np.pi * 0.707 * 5e6)), rel=1e-12)


def _inv_f2_grid():
    # 1/f^2 noise over 1 Hz .. 100 GHz, 400 points/decade: tails cut below 2 fmin/(pi fL) + 2 fL/(pi fmax)
    f = np.logspace(0, 11, 4401)
    return f, pn.l_from_h(pn.h_from_l(DF, L_1M), f)


@pytest.mark.parametrize("f_loop", [1e5, 5e6, 5e7])
def test_integral_matches_first_order(f_loop):
    f, l = _inv_f2_grid()
    num = pn.jitter_integrated_s(f, l, F0, pn.highpass_first_order(f_loop))
    assert num == pytest.approx(pn.jitter_first_order_s(DF, F0, L_1M, f_loop), rel=1e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_integral_matches_second_order(zeta):
    f, l = _inv_f2_grid()
    num = pn.jitter_integrated_s(f, l, F0, pn.highpass_second_order(zeta, 5e6))
    assert num == pytest.approx(pn.jitter_second_order_s(DF, F0, L_1M, zeta, 5e6), rel=1e-3)


def test_leeson_slope_and_floor():
    f0, q, ps, F = 5e9, 10.0, 1e-3, 2.0
    l1 = pn.leeson_dbc_hz(1e6, f0, q, ps, F)
    l10 = pn.leeson_dbc_hz(1e7, f0, q, ps, F)
    assert l1 - l10 == pytest.approx(20.0, abs=0.01)  # 1/f^2 far inside f0/2Q = 250 MHz
    floor = 10 * np.log10(2 * F * pn.K_BOLTZMANN * 300 / ps)
    assert pn.leeson_dbc_hz(1e12, f0, q, ps, F) == pytest.approx(floor, abs=0.01)
    # hand value: 2FkT/Ps (f0/2Q df)^2 at 1 MHz
    hand = 10 * np.log10(2 * F * pn.K_BOLTZMANN * 300 / ps * (f0 / (2 * q * 1e6)) ** 2)
    assert l1 == pytest.approx(hand, abs=0.01)
    # 1/f^3 corner doubles the noise at the corner
    assert pn.leeson_dbc_hz(1e6, f0, q, ps, F, f_corner_hz=1e6) - l1 == pytest.approx(3.01, abs=0.01)


def test_fom():
    # -110 dBc/Hz at 1 MHz, 5 GHz, 5 mW: -110 - 73.98 + 6.99 = -176.99 dB
    assert pn.fom_db(-110.0, 5e9, 1e6, 5e-3) == pytest.approx(-176.99, abs=0.01)


def test_accumulated_jitter_random_walk():
    rng = np.random.default_rng(1)
    f0, sig1 = 5e9, 20e-15
    t = np.arange(20001) / f0 + np.concatenate([[0], np.cumsum(rng.normal(0, sig1, 20000))])
    tau, sig = pn.accumulated_jitter_s(t, [1, 2, 5, 10, 20, 50])
    h, c = pn.h_from_accumulated_jitter(tau, sig, f0)
    assert c == pytest.approx(sig1 ** 2 * f0, rel=0.1)


def test_crossings():
    t = np.linspace(0, 10e-9, 100001)
    tc = pn.rising_crossings_s(t, np.sin(2 * np.pi * 1e9 * t + 0.1))
    assert np.diff(tc) == pytest.approx(np.full(len(tc) - 1, 1e-9), rel=1e-6)


def _ngspice_ready():
    import os, shutil
    return shutil.which("ngspice") and os.environ.get("PDK_ROOT")


@pytest.mark.skipif(not _ngspice_ready(), reason="needs ngspice and the kit")
def test_trnoise_reproduces_noise_cg_stage(tmp_path):
    """Static bias point: trnoise sources sized from .noise reproduce the .noise output PSD (Welch)
    of the CG stage within the stated per-band tolerance (trnoise_sizing.tolerance_db)."""
    import importlib.util
    from ubrio import env
    path = env.REPO / "labs/lab4_noise/cace/scripts/trnoise_sizing.py"
    spec = importlib.util.spec_from_file_location("trnoise_sizing", path)
    mod = importlib.util.module_from_spec(spec)
    import sys
    sys.modules["trnoise_sizing"] = mod  # dataclasses look their module up
    spec.loader.exec_module(mod)
    # two fixed seeds side by side (2 cores), PSDs averaged; the tolerance's Welch term counts both runs
    s = mod.run("cg", tmp_path, "typ", t_stop_s=2.5e-6, nt_s=20e-12, seeds=(1, 2), jobs=2, timeout_s=1200,
                bands_hz=[(1e7, 3e7), (3e7, 1e8), (1e8, 1e9), (1e9, 5e9)])
    assert s["op"][0] == pytest.approx(1e-3, rel=0.01)  # 1 mA bias
    for row in s["bands"]:
        assert abs(row["ratio_db"]) <= row["tol_db"], row


def _score_module():
    import importlib.util
    import sys
    from ubrio import env
    path = env.REPO / "labs/lab4_noise/cace/scripts/score.py"
    spec = importlib.util.spec_from_file_location("lab4_score", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules["lab4_score"] = mod
    spec.loader.exec_module(mod)
    return mod


def _case(name):
    import yaml
    from ubrio import env
    return yaml.safe_load((env.REPO / "tests/cases/lab4_score" / name).read_text())


def test_score_good_team_full_marks():
    s = _score_module().score(_case("team_good.yaml"), _case("ours.yaml"))
    assert s["points"] == s["max_points"], s["rows"]


def test_score_bad_team_loses_noise_points():
    s = _score_module().score(_case("team_bad.yaml"), _case("ours.yaml"))
    failed = {r["item"] for r in s["rows"] if not r["ok"]}
    assert {"noise_factor", "l_1mhz_dbc_hz", "fom_db", "jitter_fl5mhz_s"} <= failed
    assert s["points"] < s["max_points"] - 6


def test_score_limit_judged_on_our_number():
    ours = dict(_case("ours.yaml"), l_1mhz_worst_dbc_hz=-101.0)
    s = _score_module().score(_case("team_good.yaml"), ours)
    assert not [r for r in s["rows"] if r["item"] == "phase_noise_limit"][0]["ok"]
