"""CACE postprocess for vco_tb-noise (DRAFT: not yet run on a VCO).

Inputs: values f0_hz, v_amp_v, p_dc_w (from the bench's .data line) and the bench's files
<simpath>/<filename>_<N>_noise.raw (ascii .noise plot, all contributions) and _y.txt (tank admittance).

Tank-loss contributions are the .noise vectors of instances inside the VCO whose names start with one
of TANK_PREFIXES (contract with vco.sch, README: inductor XL*, varactors XMV*, tank MIMs XCT*).
  F       = S_total(f0) / S_tank(f0)                 (both at the tank port: same transimpedance)
  G_tank  = S_tank(f0) / |Z(f0)|^2 / (4 k T)          (thermal: the loss conductance behind that noise)
  Q       = w0 (dB/dw)(f0) / (2 G_tank)               (B = Im Y_diff at the static bias point)
  P_sig   = A^2 G_tank / 2                            (A = peak differential tank amplitude)
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

try:
    from ubrio import corners, phasenoise as pn
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
    from ubrio import corners, phasenoise as pn  # noqa: E402

TANK_PREFIXES = ("onoise_n.x1.xl", "onoise_n.x1.xmv", "onoise_n.x1.xct")
DF_HZ = 1e6
F_LOOP_HZ = 5e6


def read_ascii_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice ascii raw (one plot): {vector name: real values}."""
    lines = Path(path).read_text().splitlines()
    names, i = [], 0
    n_vars = n_pts = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            n_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_pts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for k in range(n_vars):
                parts = lines[i + 1 + k].split("\t")
                names.append(parts[2] if len(parts) > 2 else lines[i + 1 + k].split()[1])
            i += n_vars
        elif line.startswith("Values:"):
            vals = " ".join(lines[i + 1:]).split()
            data = np.zeros((n_pts, n_vars))
            pos = 0
            for p in range(n_pts):
                pos += 1  # point index
                for v in range(n_vars):
                    data[p, v] = float(vals[pos].split(",")[0])
                    pos += 1
            return {n: data[:, k] for k, n in enumerate(names)}
        i += 1
    raise ValueError(f"no Values in {path}")


def leeson_from_bench(f0_hz, v_amp_v, p_dc_w, noise: dict, y: np.ndarray, t_kelvin: float) -> dict:
    f = noise["frequency"]
    s_tot = np.interp(f0_hz, f, noise["onoise_spectrum"] ** 2)
    tank_keys = [k for k in noise if k.startswith(TANK_PREFIXES)]
    if not tank_keys:
        raise ValueError(f"no tank-loss contributions matching {TANK_PREFIXES} (contract with vco.sch)")
    s_tank = sum(np.interp(f0_hz, f, noise[k] ** 2) for k in tank_keys)
    fy, yr, yi = y[:, 0], y[:, 1], y[:, 3]
    zmag2 = np.interp(f0_hz, fy, 1.0 / (yr ** 2 + yi ** 2))
    g_tank = s_tank / zmag2 / (4 * pn.K_BOLTZMANN * t_kelvin)
    db_dw = np.interp(f0_hz, fy, np.gradient(yi, 2 * np.pi * fy))
    q = 2 * np.pi * f0_hz * db_dw / (2 * g_tank)
    f_noise = s_tot / s_tank
    p_sig = v_amp_v ** 2 * g_tank / 2
    l1 = float(pn.leeson_dbc_hz(DF_HZ, f0_hz, q, p_sig, f_noise, t_kelvin))
    return {"noise_factor": float(f_noise), "q_loaded": float(q), "rp_ohm": float(1 / g_tank),
            "p_sig_w": float(p_sig), "l_1mhz_dbc_hz": l1,
            "fom_db": pn.fom_db(l1, f0_hz, DF_HZ, p_dc_w),
            "jitter_fl5mhz_s": pn.jitter_first_order_s(DF_HZ, f0_hz, l1, F_LOOP_HZ)}


def postprocess(values, conditions):
    stem = Path(conditions["simpath"]) / f"{conditions['filename']}_{conditions['N']}"
    noise = read_ascii_raw(Path(f"{stem}_noise.raw"))
    y = np.loadtxt(f"{stem}_y.txt", ndmin=2)
    t_kelvin = corners.load()[conditions.get("corner", "typ")].temp + 273.15
    out = leeson_from_bench(values["f0_hz"][0], values["v_amp_v"][0], values["p_dc_w"][0], noise, y, t_kelvin)
    return {k: [v] for k, v in out.items()}
