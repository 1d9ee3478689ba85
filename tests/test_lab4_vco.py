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


@pytest.mark.xfail(strict=True, reason="open defect (issue 5): transient noise reads 3-8 dB above Leeson-3 dB, "
                   "outside the rule stated before measuring; cause not found. strict: passes -> CI tells us")
def test_trnoise_crosscheck_typ(tmp_path, record_table):
    v, _ = _run(tmp_path, ["phase_noise_tran"], record_table, "lab4 transient-noise cross-check typ")
    errors = [e for x in v.values() for e in x.errors]
    assert not errors, errors
    assert v["tran_check_error_db"].worst_max <= 0.0, v["tran_minus_leeson_db"].worst_max


@pytest.mark.parametrize("case, ok", [("lab4_good", True), ("lab4_bad", False)])
def test_check_team_hand_in(case, ok, capsys):
    code = cli.main(["check", "lab4", str(CASES / case), "--only", "hand_in", "--jobs", "1"])
    out = capsys.readouterr().out
    assert (code == 0) == ok, out
    if not ok:
        assert "Hand-in points lost" in out
