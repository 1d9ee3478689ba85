"""Lab 4 on the real VCO (labs/lab4_noise/xschem -> lab-3 block): measured figures against limits.

typ only here (CI budget); `ubrio ref lab4` runs typ, ff and ss.
"""
import importlib.util
import sys
import time

import pytest

from ubrio import cli, datasheet, env, judge, runner, spec

REPO = env.REPO
SHEET = REPO / "labs/lab4_noise/cace/vco_noise.yaml"
SCRIPTS = REPO / "labs/lab4_noise/cace/scripts"
CASES = REPO / "tests/cases"


def _module(name):
    spec_ = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    mod = importlib.util.module_from_spec(spec_)
    sys.modules[name] = mod
    spec_.loader.exec_module(mod)
    return mod


def _run(tmp_path, only, record_table=None, stage=""):
    t0 = time.time()
    results = runner.run_datasheet(SHEET, out_dir=tmp_path / "runs", overrides={"corner": ["typ"]},
                                   only=only, jobs=2, timeout=900)
    ds = datasheet.load(SHEET)
    verdicts = judge.judge(ds, results)
    if record_table:
        record_table(stage, judge.table(ds, verdicts), all(v.passed for v in verdicts), time.time() - t0)
    return {v.limit.name: v for v in verdicts}, results


# ---- known inputs -------------------------------------------------------------------------------------
NETLIST = """.subckt vco VDD VSS VTUNE IREF OUTP OUTN
XL1 gp VDD gn sub! inductor3 w=10e-6 s=2e-6 d=180e-6 nr_r=4 m=1
XMVp VTUNE vgp VTUNE VSS sg13_lv_nmos w=2e-6 l=0.3e-6 ng=1 m=17 rfmode=1
XMp OUTP gp sp VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=30 rfmode=1
XC1p gp sp cap_cmim w=11e-6 l=11e-6 m=1
XCCp gp vgp cap_cmim w=30e-6 l=30e-6 m=1
XRGp vb vgp sub! rppd w=1e-6 l=60e-6 m=1 b=0
XRLp VDD OUTP sub! rppd w=4e-6 l=1.5e-6 m=1 b=0
XMVn VTUNE gn VTUNE VSS sg13_lv_nmos w=2e-6 l=0.3e-6 ng=1 m=17 rfmode=1
.ends
"""


def test_tank_found_from_netlist():
    post = _module("vco_noise_post")
    nets, tank = post.tank_instances(NETLIST)
    assert nets == {"gp", "gn", "vgp"}
    # inductor, AC-coupled varactor with its coupling cap and bias resistor, direct varactor;
    # not the core device, not C1 (tank to source: the active side), not the load resistor
    assert tank == {"xl1", "xmvp", "xccp", "xrgp", "xmvn"}


def test_tank_needs_an_inductor():
    post = _module("vco_noise_post")
    with pytest.raises(ValueError, match="inductor"):
        post.tank_instances("XM1 d g s b sg13_lv_nmos w=1u l=1u\n")


def test_device_totals_drop_parts():
    import numpy as np
    post = _module("vco_noise_post")
    one = np.ones(3)
    noise = {"frequency": one, "onoise_spectrum": one, "onoise_n.x1.xm1.nsg13_lv_nmos": one,
             "onoise_n.x1.xm1.nsg13_lv_nmos_idid": one, "onoise_r.x1.xl1.rdca": one,
             "onoise_r.x1.xl1.rdca_thermal": one, "onoise_n.x1.xr1.nr1_body thermal noise": one,
             "onoise_n.x1.xr1.nr1": one}
    assert set(post.device_totals(noise)) == {"onoise_n.x1.xm1.nsg13_lv_nmos", "onoise_r.x1.xl1.rdca",
                                              "onoise_n.x1.xr1.nr1"}


# ---- the real VCO -------------------------------------------------------------------------------------
def test_leeson_typ_meets_limit(tmp_path, record_table):
    v, results = _run(tmp_path, ["phase_noise"], record_table, "lab4 Leeson typ")
    errors = [e for x in v.values() for e in x.errors]
    assert not errors, errors
    limit = spec.load()["phase_noise_dbc_hz"]
    l1 = v["l_1mhz_dbc_hz"].worst_max
    assert l1 <= limit.maximum, f"L(1 MHz) {l1:.1f} dBc/Hz above {limit.maximum}"
    assert v["l_1mhz_dbc_hz"].passed
    # physical sanity of Leeson's inputs (not limits of the brief): F > 1, Q of an integrated tank
    assert 1.0 < v["noise_factor"].worst_min < 30.0
    assert 5.0 < v["q_loaded"].worst_min < 40.0
    assert 4.5e9 < v["f0_hz"].worst_min < 5.5e9
    assert v["jitter_2nd_s"].worst_max < v["jitter_fl5mhz_s"].worst_max  # eq. (11) < eq. (9) at fn = fL


def test_trnoise_crosscheck_typ(tmp_path, record_table):
    """Transient noise (sources sized from .noise, explicit seeds, noiseless twin) against Leeson, by the rules
    of README section 4: tank alone within its measured large-signal ISF offset, whole VCO within the
    measured decomposition's offset. A real pass/fail: a sizing, bandwidth or estimator error fails it."""
    v, _ = _run(tmp_path, ["phase_noise_tran"], record_table, "lab4 transient-noise cross-check typ")
    errors = [e for x in v.values() for e in x.errors]
    assert not errors, errors
    assert v["tank_check_error_db"].worst_max <= 0.0, v["tank_minus_leeson_db"].worst_max
    assert v["tran_check_error_db"].worst_max <= 0.0, v["tran_minus_leeson_db"].worst_max
    assert v["tran_check_error_db"].passed and v["tank_check_error_db"].passed
    # Kvco must be that of a tuned VCO; the varactor-bias FM adds to Leeson as powers and the sum is what the
    # spec row judges (README 4.4): it must lie above Leeson alone and meet the limit
    assert 1e8 < v["k_vtune_hz_v"].worst_min < 3e9
    assert v["l_bias_fm_dbc_hz"].worst_max < -80.0
    limit = spec.load()["phase_noise_dbc_hz"]
    l_sum = v["l_total_dbc_hz"].worst_max
    assert l_sum <= limit.maximum, f"L(1 MHz), Leeson + bias FM, {l_sum:.1f} dBc/Hz above {limit.maximum}"
    assert l_sum > v["l_bias_fm_dbc_hz"].worst_max
    assert v["l_total_dbc_hz"].passed


@pytest.mark.parametrize("case, ok", [("lab4_good", True), ("lab4_bad", False)])
def test_check_team_hand_in(case, ok, capsys):
    code = cli.main(["check", "lab4", str(CASES / case), "--only", "hand_in", "--jobs", "1"])
    out = capsys.readouterr().out
    assert (code == 0) == ok, out
    if not ok:
        assert "Hand-in points lost" in out


# ---- the transient cross-check's estimator on known inputs ---------------------------------------------
def test_difference_method_removes_drift():
    """A settling frequency drift (what the VCO's varactor feeds give over 10-150 ns) is deterministic: the
    noiseless twin carries it and the difference d_k = t_k(noisy) - t_k(twin) leaves the random walk only.
    The plain accumulated jitter of the noisy crossings reads the drift as jitter."""
    import numpy as np
    from ubrio import phasenoise as pn
    tp = _module("vco_trnoise_post")
    rng = np.random.default_rng(3)
    f0, sig1, m = 5e9, 30e-15, 720  # 720 crossings, as 10-150 ns of the 5 GHz VCO
    t_nom = 10e-9 + np.arange(m) / f0
    period = 1 / f0 + 0.07e-12 * (1 - np.exp(-(t_nom - 10e-9) / 30e-9))  # +0.07 ps settling drift
    twin = 10e-9 + np.concatenate([[0], np.cumsum(period[1:])])
    h_diff, h_plain = [], []
    for _ in range(20):  # 20 realisations: the mean is checked, one run scatters by ~0.5 dB
        noisy = twin + np.concatenate([[0], np.cumsum(rng.normal(0, sig1, m - 1))])
        h_diff.append(tp.jitter_difference(noisy, twin)["h_hz"])
        tau, sig = pn.accumulated_jitter_s(noisy, tp.N_PERIODS)
        h_plain.append(pn.h_from_accumulated_jitter(tau, sig, f0)[0])
    h_true = sig1 ** 2 * f0 ** 3  # sigma_t^2 = sig1^2 N = h tau / f0^2
    assert np.mean(h_diff) == pytest.approx(h_true, rel=0.1)
    assert np.mean(h_plain) > 2 * h_true  # the old estimator read the drift as jitter


def test_difference_pairs_crossings_at_the_settling_cut():
    """A crossing within a jitter of the settling cut falls before it in one run and after it in the other:
    the noisy list may start one crossing later than the twin's, or earlier. Both pairings must give the
    same h (seen at ff, tank seed 19: the first pairing rule raised 'a period gained or lost')."""
    import numpy as np
    tp = _module("vco_trnoise_post")
    rng = np.random.default_rng(7)
    f0, m = 5e9, 720
    twin = 10e-9 + np.arange(m) / f0
    noisy = twin + np.concatenate([[0], np.cumsum(rng.normal(0, 30e-15, m - 1))])
    h = tp.jitter_difference(noisy, twin)["h_hz"]
    assert tp.jitter_difference(noisy[1:], twin)["h_hz"] == pytest.approx(h, rel=0.05)  # noisy lost the first
    assert tp.jitter_difference(noisy, twin[1:])["h_hz"] == pytest.approx(h, rel=0.05)  # twin lost the first
    with pytest.raises(ValueError, match="pair up"):  # a real slip in the middle is still caught
        tp.jitter_difference(np.concatenate([noisy[:300], noisy[300:] + 0.5 / f0]), twin)


def test_sources_tank_resistors_own_source():
    """Varactor feeds and the bias divider get their own sources (their low-frequency noise moves the
    varactor gates); the inductor, varactors and coupling MIMs are lumped at the tank port."""
    post, tp = _module("vco_noise_post"), _module("vco_trnoise_post")
    nets, tank = post.tank_instances(NETLIST)
    totals = {f"onoise_n.x1.{i}.n": None for i in ("xl1", "xmvp", "xmvn", "xccp", "xrgp", "xmp", "xrlp", "xc1p")}
    srcs, skipped = tp._sources(NETLIST, totals, tank, nets)
    own = {k: (a, b) for k, a, b, _ in srcs}
    assert own["xrgp"] == ("vb", "vgp") and own["xmp"] == ("outp", "sp") and own["xrlp"] == ("vdd", "outp")
    assert own["tank"] == ("gn", "gp")
    lumped = {key.split(".")[2] for k, a, b, keys in srcs if k == "tank" for key in keys}
    assert lumped == {"xl1", "xmvp", "xmvn", "xccp"} and skipped == ["xc1p"]
