"""Lab 1 measurements on RLC tanks whose answers are known in closed form."""
import math

import numpy as np
import pytest

from ubrio import measure_tank as mt

F0_HZ = 5.0e9
L_H = 1.0e-9
C_F = 1.0 / ((2 * math.pi * F0_HZ) ** 2 * L_H)
R_OHM = 500.0
Q_TRUE = R_OHM / (2 * math.pi * F0_HZ * L_H)  # 15.92 for a parallel RLC


def parallel_rlc(f_hz, r=R_OHM, l=L_H, c=C_F):
    w = 2 * np.pi * np.asarray(f_hz)
    return 1.0 / (1.0 / r + 1.0 / (1j * w * l) + 1j * w * c)


F = np.linspace(3.5e9, 6.5e9, 6001)


def test_resonance_and_rp():
    z = parallel_rlc(F)
    assert mt.f_resonance_hz(F, z) == pytest.approx(F0_HZ, rel=1e-5)
    assert mt.rp_ohm(z) == pytest.approx(R_OHM, rel=1e-5)


def test_q_bandwidth_and_phase_slope_on_parallel_rlc():
    z = parallel_rlc(F)
    assert mt.q_from_bandwidth(F, np.abs(z)) == pytest.approx(Q_TRUE, rel=2e-3)
    assert mt.q_from_phase_slope(F, np.angle(z), F0_HZ) == pytest.approx(Q_TRUE, rel=2e-3)


def test_q_bandwidth_fails_when_points_leave_sweep():
    f = np.linspace(4.95e9, 5.05e9, 101)
    with pytest.raises(ValueError, match="-3 dB"):
        mt.q_from_bandwidth(f, np.abs(parallel_rlc(f)))


def test_no_resonance_is_an_error():
    f = np.linspace(1e9, 2e9, 101)
    with pytest.raises(ValueError, match="no resonance"):
        mt.f_resonance_hz(f, 1j * 2 * np.pi * f * L_H)  # a bare inductor


def test_element_q_and_parallel_prediction_on_lossy_lc():
    # inductor with series r (QL = wL/r = 20), capacitor with parallel g (QC = wC/g = 40) at f0
    w0 = 2 * math.pi * F0_HZ
    r = w0 * L_H / 20.0
    g = w0 * C_F / 40.0
    w = 2 * np.pi * F
    yl = 1.0 / (r + 1j * w * L_H)
    yc = g + 1j * w * C_F
    z = 1.0 / (yl + yc)
    ql = mt.element_q(1.0 / (r + 1j * w0 * L_H))
    qc = mt.element_q(g + 1j * w0 * C_F)
    assert ql == pytest.approx(20.0, rel=1e-9)
    assert qc == pytest.approx(40.0, rel=1e-9)
    q_pred = mt.q_parallel(ql, qc)
    assert q_pred == pytest.approx(40.0 / 3.0, rel=1e-9)
    f0 = mt.f_resonance_hz(F, z)
    q_bw = mt.q_from_bandwidth(F, np.abs(z), f0)
    q_ph = mt.q_from_phase_slope(F, np.angle(z), f0)
    # a series-r inductor makes the loss frequency dependent: the methods agree to a few %
    assert q_bw == pytest.approx(q_pred, rel=0.03)
    assert q_ph == pytest.approx(q_pred, rel=0.03)
    assert mt.agree_pct(q_bw, q_ph) < 3.0
    assert mt.limiting_element({"inductor": ql, "capacitors": qc}) == "inductor"


def test_loss_shares_and_errors():
    shares = mt.loss_shares({"L": 3.0, "var": 1.0})
    assert shares == {"L": 0.75, "var": 0.25}
    with pytest.raises(ValueError):
        mt.q_parallel(10.0, 0.0)
    with pytest.raises(ValueError):
        mt.element_q(0.0 + 1j)


def test_tuning_figures():
    v = np.array([0.0, 0.5, 1.0])
    f = np.array([4.5e9, 5.0e9, 5.5e9])
    assert mt.tuning_range_pct(f) == pytest.approx(20.0)
    assert mt.peak_slope_hz_per_v(v, f) == pytest.approx(1.0e9)


# --- the lab-1 datasheet on the reference and on the two student-like cases (ngspice runs) ---

from pathlib import Path  # noqa: E402

from ubrio import datasheet, runner  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
SHEET = REPO / "labs" / "lab1_tank" / "cace" / "tank.yaml"
CASES = REPO / "tests" / "cases"


def _violations(results):
    """Every (parameter, figure, corner/index, value, limit) outside its datasheet limit; run errors too."""
    ds = datasheet.load(SHEET)
    bad = []
    for param in ds.parameters:
        for run in results.get(param.name, []):
            if run.error:
                bad.append((param.name, "error", run.index, run.error, None))
                continue
            for lim in param.limits:
                value = run.values.get(lim.name)
                if value is None or math.isnan(value):
                    bad.append((param.name, lim.name, run.index, value, "missing"))
                elif lim.minimum is not None and value < lim.minimum:
                    bad.append((param.name, lim.name, run.conditions["corner"], value, f">= {lim.minimum}"))
                elif lim.maximum is not None and value > lim.maximum:
                    bad.append((param.name, lim.name, run.conditions["corner"], value, f"<= {lim.maximum}"))
    return bad


# the reference itself runs through the whole datasheet in tests/test_labs.py (not repeated here)


def test_good_case_passes(tmp_build):
    results = runner.run_datasheet(SHEET, block_dir=CASES / "lab1_good", out_dir=tmp_build / "good", timeout=900)
    assert _violations(results) == []


def test_bad_case_fails_on_frequency(tmp_build):
    results = runner.run_datasheet(SHEET, block_dir=CASES / "lab1_bad", out_dir=tmp_build / "bad",
                                   overrides={"corner": ["typ"]}, only=["tuning"], timeout=900)
    bad = _violations(results)
    assert ("tuning", "f_low_hz") in {(b[0], b[1]) for b in bad}
    assert results["tuning"][0].values["f_low_hz"] > 10e9  # ~0.86 nH: far above 5 GHz


def test_element_q_refuses_a_tank_outside_the_naming_contract(tmp_build):
    block = tmp_build / "renamed"
    block.mkdir()
    ref = REPO / "labs" / "lab1_tank" / "xschem"
    (block / "tank.sym").write_text((ref / "tank.sym").read_text())
    (block / "tank.sch").write_text((ref / "tank.sch").read_text().replace("name=C1\n", "name=CX\n"))
    results = runner.run_datasheet(SHEET, block_dir=block, out_dir=tmp_build / "renamed_run",
                                   overrides={"corner": ["typ"], "vtune": [0.6]}, only=["tank_q", "q_budget"])
    assert _violations({"tank_q": results["tank_q"], "q_budget": []}) == []  # tank figures still measured
    assert math.isnan(results["q_budget"][0].values["ql"])  # but no element Q from a wrong split
