"""CACE postprocess for vco_tb-noise: Leeson's inputs and L(1 MHz), FoM, loop jitter.

Inputs: values f0_hz, v_amp_v, p_dc_w (the bench's .data line) and the bench's files
<simpath>/<filename>_<N>_noise.raw (ascii .noise plot, every contribution) and _y.txt (tank admittance).

Which contributions are the tank loss is read from the block's own netlist (conditions DUT_path), not
from instance names (they change between revisions and teams): see tank_instances. Everything else
(core devices, tails, mirror, load/degeneration resistors, the C1/C2 MIMs) is "the rest": what F counts
on top of the tank loss.
  F       = S_total(f0) / S_tank(f0)                 (both at the tank port: same transimpedance)
  G_tank  = S_tank(f0) / |Z(f0)|^2 / (4 k T)          (Nyquist: a passive tank at T; its port noise current)
  Q       = w0 (dB/dw)(f0) / (2 G_tank)               (B = Im Y_diff at the static bias point)
  P_sig   = A^2 G_tank / 2                            (A = peak differential tank amplitude, transient)
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

try:
    from ubrio import corners, phasenoise as pn
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
    from ubrio import corners, phasenoise as pn  # noqa: E402

DF_HZ = 1e6
F_LOOP_HZ = 5e6          # first-order loop bandwidth (eq. (9))
ZETA = 0.707             # type-2 loop damping and natural frequency (eq. (11))
F_N_HZ = 5e6
INSTANCE_PATH = "x1"     # the bench's instance of vco.sym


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
                names.append(lines[i + 1 + k].split("\t")[2])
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


def device_totals(noise: dict) -> dict[str, np.ndarray]:
    """Per-instance total contributions: ngspice also writes each total's parts as '<total>_<part>'."""
    keys = [k for k in noise if k.startswith("onoise_") and k != "onoise_spectrum"]
    return {k: noise[k] for k in keys if not any(k != o and k.startswith(o + "_") for o in keys)}


RESISTORS = ("rppd", "rsil", "rhigh")


def is_varactor(pins: list[str], model: str) -> bool:
    """A MOS varactor: drain = source, not on the bulk (drain = source = bulk is a fixed MOS capacitor,
    e.g. the bias decoupling MCB)."""
    return "mos" in model and len(pins) >= 4 and pins[0] == pins[2] and pins[0] != pins[3]


def tank_instances(netlist_text: str) -> tuple[set[str], set[str]]:
    """(tank nets, tank-loss instance names), lower case, from a block netlist's X lines.

    Tank nets: the kit inductor's end pins, plus a net behind a MIM from a tank net when a varactor gate
    sits on it (AC-coupled varactor). Tank-loss instances: the inductor, the varactors (MOS with
    drain = source touching a tank net), MIMs between two tank nets, resistors touching a tank net
    (varactor bias resistors load the resonator). C1/C2 (tank net to the device source) are the
    active side."""
    insts = []
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        if len(pos) < 2:
            continue
        insts.append((tok[0].lower(), [p.lower() for p in pos[:-1]], pos[-1].lower()))
    nets, tank = set(), set()
    for name, pins, model in insts:
        if model == "inductor":
            nets |= {pins[0], pins[1]}
            tank.add(name)
        elif model == "inductor3":
            nets |= {pins[0], pins[2]}
            tank.add(name)
    if not nets:
        raise ValueError("no kit inductor/inductor3 in the block netlist: tank not found")
    varactor_gates = {pins[1] for _, pins, model in insts if is_varactor(pins, model)}
    grown = True
    while grown:
        grown = False
        for name, pins, model in insts:
            if model == "cap_cmim" and len({pins[0], pins[1]} & nets) == 1:
                other = pins[1] if pins[0] in nets else pins[0]
                if other in varactor_gates:
                    nets.add(other)
                    grown = True
    for name, pins, model in insts:
        if is_varactor(pins, model) and (pins[1] in nets or pins[0] in nets):
            tank.add(name)
        elif model == "cap_cmim" and pins[0] in nets and pins[1] in nets:
            tank.add(name)
        elif model in RESISTORS and (pins[0] in nets or pins[1] in nets):
            tank.add(name)
    return nets, tank


def split_tank(totals: dict, tank: set[str]) -> tuple[list[str], list[str]]:
    """Contribution keys of the tank-loss instances vs the rest (key: onoise_x.x1.<inst>.<part>)."""
    mine, rest = [], []
    for k in totals:
        parts = k.split(".")
        inst = parts[2] if len(parts) > 2 and parts[1] == INSTANCE_PATH else None
        (mine if inst in tank else rest).append(k)
    return mine, rest


def leeson_from_bench(f0_hz, v_amp_v, p_dc_w, noise: dict, y: np.ndarray, t_kelvin: float,
                      tank: set[str]) -> dict:
    f = noise["frequency"]
    if not f[0] <= f0_hz <= f[-1]:
        raise ValueError(f"f0 {f0_hz:.4g} Hz outside the .noise sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    totals = device_totals(noise)
    tank_keys, rest_keys = split_tank(totals, tank)
    if not tank_keys:
        raise ValueError(f"no .noise contribution of the tank instances {sorted(tank)}")
    s_tot = float(np.interp(f0_hz, f, noise["onoise_spectrum"] ** 2))
    s_sum = sum(float(np.interp(f0_hz, f, totals[k] ** 2)) for k in totals)
    if abs(s_sum / s_tot - 1) > 0.01:  # the split must account for all of the noise
        raise ValueError(f"contributions sum to {s_sum / s_tot:.3f} of onoise_spectrum^2")
    s_tank = sum(float(np.interp(f0_hz, f, totals[k] ** 2)) for k in tank_keys)
    fy, yr, yi = y[:, 0], y[:, 1], y[:, 3]
    zmag2 = float(np.interp(f0_hz, fy, 1.0 / (yr ** 2 + yi ** 2)))
    g_tank = s_tank / zmag2 / (4 * pn.K_BOLTZMANN * t_kelvin)
    db_dw = float(np.interp(f0_hz, fy, np.gradient(yi, 2 * np.pi * fy)))
    q = 2 * np.pi * f0_hz * db_dw / (2 * g_tank)
    f_noise = s_tot / s_tank
    p_sig = v_amp_v ** 2 * g_tank / 2
    l1 = float(pn.leeson_dbc_hz(DF_HZ, f0_hz, q, p_sig, f_noise, t_kelvin))
    return {"noise_factor": float(f_noise), "noise_factor_db": float(10 * np.log10(f_noise)),
            "q_loaded": float(q), "rp_ohm": float(1 / g_tank), "p_sig_w": float(p_sig),
            "p_sig_dbm": float(10 * np.log10(p_sig / 1e-3)), "l_1mhz_dbc_hz": l1,
            "fom_db": pn.fom_db(l1, f0_hz, DF_HZ, p_dc_w),
            "jitter_fl5mhz_s": pn.jitter_first_order_s(DF_HZ, f0_hz, l1, F_LOOP_HZ),
            "jitter_2nd_s": pn.jitter_second_order_s(DF_HZ, f0_hz, l1, ZETA, F_N_HZ),
            "tank_share": {k: float(np.interp(f0_hz, f, totals[k] ** 2)) / s_tot for k in tank_keys},
            "top_rest": sorted(((k, float(np.interp(f0_hz, f, totals[k] ** 2)) / s_tot) for k in rest_keys),
                               key=lambda kv: -kv[1])[:6]}


def postprocess(values, conditions):
    stem = Path(conditions["simpath"]) / f"{conditions['filename']}_{conditions['N']}"
    noise = read_ascii_raw(Path(f"{stem}_noise.raw"))
    y = np.loadtxt(f"{stem}_y.txt", ndmin=2)
    corner = conditions.get("corner", "typ")
    t_kelvin = corners.load()[corner].temp + 273.15
    _, tank = tank_instances(Path(conditions["DUT_path"]).read_text(errors="replace"))
    f0, amp, pdc = values["f0_hz"][0], values["v_amp_v"][0], values["p_dc_w"][0]
    out = leeson_from_bench(f0, amp, pdc, noise, y, t_kelvin, tank)
    # what the plots and the transient cross-check read back
    record = dict(out, f0_hz=f0, v_amp_v=amp, p_dc_w=pdc, t_kelvin=t_kelvin, corner=corner,
                  vtune=conditions.get("vtune"), tank_instances=sorted(tank),
                  f_loop_hz=F_LOOP_HZ, zeta=ZETA, f_n_hz=F_N_HZ)
    Path(conditions["simpath"], "leeson.json").write_text(json.dumps(record, indent=1))
    return {k: [v] for k, v in out.items() if isinstance(v, float)}
