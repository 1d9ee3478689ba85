"""Inductor pi model: Python formulas on known inputs, .lib constants = Python constants, ngspice = Python."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ubrio import env
from ubrio import inductor as ind

LIB = env.REPO / "models" / "ubrio_inductor.lib"
UM = 1e-6

# (w, s, d, nr_r, tapped) simulated in ngspice
CASES = [
    (10 * UM, 2.1 * UM, 150 * UM, 2, False),
    (5 * UM, 2.1 * UM, 100 * UM, 3, False),
    (8 * UM, 2.1 * UM, 200 * UM, 1, False),
    (10 * UM, 2.1 * UM, 150 * UM, 2, True),
    (5 * UM, 2.1 * UM, 200 * UM, 3, True),
]


# ------------------------------------------------------------------------------------- formulas
def test_current_sheet_hand_example():
    # n=2, w=5 um, s=10 um, d_in=100 um -> d_out=140 um, d_avg=120 um, fill=1/6; by hand:
    # L = mu0*4*120e-6*1.07/2*(ln(2.29*6) + 0.19/36) = 6.0319e-10*0.535*2.6257 = 0.8473 nH
    mu0 = 4e-7 * math.pi
    expected = mu0 * 4 * 120e-6 * 1.07 / 2 * (math.log(2.29 * 6) + 0.19 / 36)
    assert expected == pytest.approx(0.8475e-9, rel=1e-3)
    assert ind.l_henry(5 * UM, 10 * UM, 100 * UM, 2) == pytest.approx(expected, rel=1e-6)


def test_l_matches_kit_pcell_estimates():
    # The kit PCell's default estimates (inductors_code.py l.41-48) for its default geometries
    # (w=2u s=2.1u, l.34-35; d=DMIN inductor2_code.py l.24 / inductor3_code.py l.24):
    # inductor2 nr=1 d=15.48u: 33.303 pH; inductor3 nr=2 d=25.84u: 221.5 pH. Current-sheet within 10 %.
    assert ind.l_henry(2 * UM, 2.1 * UM, 15.48 * UM, 1) == pytest.approx(33.303e-12, rel=0.10)
    assert ind.l_henry(2 * UM, 2.1 * UM, 25.84 * UM, 2) == pytest.approx(221.5e-12, rel=0.10)


def test_skin_factor_known_values():
    # TopMetal2: rho = 0.011 ohm/sq * 3 um = 3.3e-8 ohm.m -> delta(5 GHz) = sqrt(rho/(pi f mu0)) = 1.293 um
    assert ind.skin_factor(0.011, 3e-6, 0.0) == 1.0
    delta = math.sqrt(3.3e-8 / (math.pi * 5e9 * 4e-7 * math.pi))
    assert delta == pytest.approx(1.293e-6, rel=2e-3)
    f = ind.skin_factor(0.011, 3e-6, 5e9)
    assert f == pytest.approx(3e-6 / (2 * delta * (1 - math.exp(-3e-6 / (2 * delta)))), rel=1e-6)
    assert 1.6 < f < 1.8
    # delta >> t: factor -> 1 + t/(4 delta) (the exponential profile is only approximate there)
    assert ind.skin_factor(0.011, 3e-6, 1e6) == pytest.approx(1.0 + 3e-6 / (4 * 91.4e-6), rel=1e-3)


def test_geometry_counts_follow_pcell():
    assert ind.n_vias(10 * UM) == 5        # round((10+0.06)/1.96-0.5) = round(4.63)
    assert ind.n_vias(2 * UM) == 1
    assert ind.n_crossings(1, False) == 0  # inductor2 nr=1: TM2 bridge, no crossing
    assert ind.n_crossings(3, False) == 2
    assert ind.n_crossings(2, True) == 1
    assert ind.n_crossings(3, True) == 3
    assert ind.d_out_m(10 * UM, 2.1 * UM, 150 * UM, 2) == pytest.approx(194.2 * UM)


def test_oxide_stack_capacitance_per_area():
    # eps0 / sum(t/er) from the ITF stack: 3.18 aF/um^2 (TM2 to silicon, ~11.6 um of oxide)
    c_area = ind.EPS0 / ind.h_over_er_m() * 1e-12 * 1e18  # aF/um^2
    assert c_area == pytest.approx(3.18, rel=0.01)
    assert sum(t for t, _, _ in ind.STACK) == pytest.approx(11.63e-6, rel=1e-6)


def test_lib_constants_agree_with_python():
    text = LIB.read_text()
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        body = line.split("$")[0][len(".param"):]
        for name, expr in re.findall(r"(ubi_\w+)\s*=\s*('[^']*'|\S+)", body):
            expr = expr.strip("'")
            found[name] = float(eval(expr, {"__builtins__": {}}, {}))  # plain arithmetic only
    expected = ind.lib_constants()
    assert set(found) == set(expected), f"lib params {sorted(found)} vs python {sorted(expected)}"
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-8), name


# ------------------------------------------------------------------------------------- ngspice
def _ngspice() -> str:
    path = shutil.which("ngspice")
    if not path:
        pytest.fail("ngspice is not on PATH: the inductor model cannot be checked (install ngspice-45)")
    return path


def _run(folder: Path, deck: str) -> str:
    env.write_spiceinit(folder)
    (folder / "deck.cir").write_text(deck)
    res = subprocess.run([_ngspice(), "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                         timeout=120, env=env.tool_env())
    out = res.stdout + res.stderr
    if res.returncode != 0 or "error" in out.lower():
        pytest.fail(f"ngspice failed (rc={res.returncode}):\n{out[-3000:]}")
    return out


def _instance(w, s, d, nr, tapped) -> str:
    g = f"w={w:.4g} s={s:.4g} d={d:.4g} nr_r={nr} m=1"
    return f"XL a t b 0 inductor3 {g}" if tapped else f"XL a b 0 inductor {g}"


@pytest.mark.parametrize("w,s,d,nr,tapped", CASES)
def test_ngspice_ac_matches_python(tmp_path, w, s, d, nr, tapped):
    # Differential drive LA-LB, B grounded, tap floating; 1 Gohm gives the floating pair a DC path.
    deck = f"""* inductor ac check
.include {LIB}
{_instance(w, s, d, nr, tapped)}
Rdc a 0 1e9
Iin b a dc 0 ac 1
.control
ac lin 1 1e6 1e6
let z = v(a) - v(b)
wrdata {tmp_path}/z_1m.txt real(z) imag(z)
ac lin 1 5e9 5e9
let z = v(a) - v(b)
wrdata {tmp_path}/z_5g.txt real(z) imag(z)
ac dec 200 1e8 1e12
let z = v(a) - v(b)
wrdata {tmp_path}/z_sweep.txt imag(z)
.endc
.end
"""
    _run(tmp_path, deck)
    lo = np.atleast_2d(np.loadtxt(tmp_path / "z_1m.txt"))[0]
    hi = np.atleast_2d(np.loadtxt(tmp_path / "z_5g.txt"))[0]
    f_lo, re_lo, im_lo = lo[0], lo[1], lo[-1]
    f_hi, re_hi, im_hi = hi[0], hi[1], hi[-1]
    assert f_lo == pytest.approx(1e6) and f_hi == pytest.approx(5e9)

    l_sim = im_lo / (2 * math.pi * f_lo)
    assert l_sim == pytest.approx(ind.l_henry(w, s, d, nr), rel=0.005), "L(1 MHz) vs current-sheet"
    assert re_lo == pytest.approx(ind.r_series_ohm(w, s, d, nr, 0.0, tapped), rel=0.005), "R_dc"
    z_py = ind.z_diff_ohm(w, s, d, nr, 5e9, tapped)
    assert re_hi == pytest.approx(z_py.real, rel=0.01), "Re Z(5 GHz)"
    assert im_hi / re_hi == pytest.approx(ind.q_at(5e9, w, s, d, nr, tapped), rel=0.01), "Q(5 GHz)"
    # The series R at the design frequency is the stated skin-effect value; the shunt branches add a little.
    assert re_hi >= ind.r_series_ohm(w, s, d, nr, 5e9, tapped) * 0.999

    sweep = np.loadtxt(tmp_path / "z_sweep.txt")
    f, im = sweep[:, 0], sweep[:, 1]
    cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    assert cross.size, "no self-resonance found in ngspice sweep up to 1 THz"
    i = cross[0]
    f_sr_sim = f[i] + (f[i + 1] - f[i]) * im[i] / (im[i] - im[i + 1])
    assert f_sr_sim == pytest.approx(ind.f_sr_hz(w, s, d, nr, tapped), rel=0.02), "f_sr"


def test_ngspice_op_tran_noise_and_m(tmp_path):
    # The model must survive every analysis the benches use; m=2 must halve the DC resistance.
    w, s, d, nr = 10 * UM, 2.1 * UM, 150 * UM, 2
    rdc = ind.r_series_ohm(w, s, d, nr, 0.0)
    deck = f"""* inductor op/tran/noise check
.include {LIB}
XL1 a 0 0 inductor w=10u s=2.1u d=150u nr_r=2 m=1
XL2 c 0 0 inductor w=10u s=2.1u d=150u nr_r=2 m=2
XL3 e t 0 0 inductor3 w=10u s=2.1u d=150u nr_r=2 m=1
I1 0 a dc 1m ac 1
I2 0 c dc 1m
I3 0 e dc 1m
Rt t 0 1e9
.control
op
echo "OPA $&v(a) OPC $&v(c) OPE $&v(e)"
tran 1p 2n
meas tran vmax max v(a)
noise v(a) I1 lin 3 4e9 6e9
print onoise_spectrum
.endc
.end
"""
    out = _run(tmp_path, deck)
    m = re.search(r"OPA (\S+) OPC (\S+) OPE (\S+)", out)
    assert m, f"op values missing:\n{out[-2000:]}"
    assert float(m.group(1)) == pytest.approx(1e-3 * rdc, rel=0.005)
    assert float(m.group(2)) == pytest.approx(0.5e-3 * rdc, rel=0.005)
    assert float(m.group(3)) == pytest.approx(1e-3 * ind.r_series_ohm(w, s, d, nr, 0.0, True), rel=0.005)
    assert re.search(r"vmax\s*=", out), "tran meas missing"
    assert "onoise_spectrum" in out


def test_d_min_matches_kit_pcell():
    # The kit's own inductor_minD (read where it lies, at test time) vs our copy of it.
    import sys
    kit_py = env.klayout_path() / "python"
    sys.path[:0] = [str(kit_py), str(kit_py / "pycell4klayout-api" / "source" / "python")]
    try:
        from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
    finally:
        del sys.path[:2]
    for w in (2, 5, 8, 10):
        for nr in (1, 2, 3, 4):
            assert ind.d_min_m(w * UM, 2.1 * UM, nr) * 1e6 == pytest.approx(inductor_minD(w, 2.1, nr, 0.01), abs=0.03)


def test_k3_default_is_within_filament_estimates():
    # The filament sum reproduces the current-sheet L (so the half-winding picture is sound) and
    # gives the coupling that ubi_k3 stands for.
    ks = []
    for w, d, nr in ((10 * UM, 150 * UM, 2), (5 * UM, 100 * UM, 2), (8 * UM, 200 * UM, 3)):
        k, l_tot = ind.k3_filament(w, 2.1 * UM, d, nr)
        assert l_tot == pytest.approx(ind.l_henry(w, 2.1 * UM, d, nr), rel=0.05)
        ks.append(k)
    assert min(ks) - 0.05 <= ind.K3_DEFAULT <= max(ks) + 0.05, ks
