"""Stage 2 of vco_tb-trnoise: transient-noise phase noise of the VCO, compared with Leeson.

Stage 1 (the bench, run by the datasheet runner) left <stem>_noise.raw (.noise across the tank, dec sweep,
every contribution) and f0/amplitude. Here:
1. Devices and their terminals from the block netlist (conditions DUT_path); the tank-loss instances as in
   vco_noise_post.tank_instances, lumped as ONE differential source at the tank port (passive, thermal:
   stationary, so the port equivalent is exact); every other noisy instance gets its own source
   (MOS drain-source, resistor end-end). MIMs are left out (their share is printed in the record).
2. .ac with a unit current between each source's terminals -> |Z_k(f)| to v(x1.gp,x1.gn);
   S_k = v_k^2/|Z_k|^2, fitted S_w + K/f (100 kHz - 10 GHz), trnoise sized by ubrio.psd.trnoise_params.
3. Free-running transient with the sources, noise power raised by SCALE_DB (jitter variance is linear in
   the noise power while the noise stays small; lifts the jitter far above the solver's timing error),
   fixed seed. Rising zero crossings of v(x1.gp)-v(x1.gn) after T_SETTLE_S.
4. sigma_t^2(tau) = a + c tau over N = 1..32 periods (a: white timing noise and solver error),
   h = c f0^2, L_tran(1 MHz) = 10 log(h/df^2) - SCALE_DB.
Leeson's L counts AM and PM noise alike (2FkT/Ps); a transient zero-crossing measure sees phase only, so the
expected reading is Leeson - 3 dB when Leeson's other inputs hold (README section 4).
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
try:
    from ubrio import corners, env, phasenoise as pn, psd
except ImportError:
    sys.path.insert(0, str(HERE.parents[3] / "src"))
    from ubrio import corners, env, phasenoise as pn, psd  # noqa: E402
sys.path.insert(0, str(HERE))
import vco_noise_post as leeson  # noqa: E402

SCALE_DB = 20.0        # noise power raised by this much in the transient
NT_S = 40e-12          # trnoise sample step: flat to 1/(2 NT) = 12.5 GHz (README section 2), above 2 f0
T_STOP_S = 150e-9      # ~720 periods at 5 GHz after the settling time
T_SETTLE_S = 10e-9     # start-up is < 6 ns at every corner (lab 3, 1 mA kick)
N_PERIODS = (1, 2, 4, 8, 16, 32)
SEED = 11
INCLUDE_FLICKER = True  # False: white parts only (isolates 1/f up-conversion, which Leeson with fc = 0 lacks)
FIT_HZ = (1e5, 1e10)
PM_ONLY_DB = -3.0      # expected tran - Leeson: phase part only (README section 4)
TRAN_TIMEOUT_S = 3600   # per ngspice call: generous, the machine may be shared (a stuck deck still ends)
TOL_DB = 3.0           # pass: |tran - (Leeson - 3 dB)| <= TOL_DB + 3 sigma of the estimate (README)


def _sources(netlist_text: str, totals: dict, tank: set[str], tank_nets: set[str]):
    """[(key, n1, n2, [noise vector keys])]: one per noisy non-tank instance, one for the tank."""
    by_inst: dict[str, list[str]] = {}
    for k in totals:
        parts = k.split(".")
        if len(parts) > 2 and parts[1] == leeson.INSTANCE_PATH:
            by_inst.setdefault(parts[2], []).append(k)
    out, skipped = [], []
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        name = tok[0].lower()
        pos = [t.lower() for t in tok[1:] if "=" not in t]
        model = pos[-1]
        if name in tank or name not in by_inst:
            continue
        if "mos" in model:
            n1, n2 = pos[0], pos[2]
        elif model in leeson.RESISTORS:
            n1, n2 = pos[0], pos[1]
        else:
            skipped.append(name)
            continue
        if n1 == n2:
            skipped.append(name)
            continue
        out.append((name, n1, n2, by_inst[name]))
    a, b = sorted(tank_nets)[:2]
    tank_keys = [k for inst in tank for k in by_inst.get(inst, [])]
    out.append(("tank", a, b, tank_keys))
    return out, skipped


def port_map(netlist_text: str, circuit: str) -> dict[str, str]:
    """Block port (lower case) -> the bench net it is wired to (from .subckt and the bench's x1 line)."""
    ports = next(l.split()[2:] for l in netlist_text.splitlines() if l.lower().startswith(".subckt"))
    inst = next(l.split() for l in circuit.splitlines() if l.lower().startswith(leeson.INSTANCE_PATH + " "))
    nets = inst[1:1 + len(ports)]
    return {p.lower(): n for p, n in zip(ports, nets)}


def _node(net: str, ports: dict[str, str]) -> str:
    """Bench name of a block net: ports map to the bench's nets, internal nets are x1.<net>."""
    return ports.get(net, f"{leeson.INSTANCE_PATH}.{net}")


def _circuit(bench_deck: Path) -> str:
    """The bench's circuit (sources, corner, DUT, models): everything before its .control block."""
    text = bench_deck.read_text()
    return text[:text.index(".control")]


def _ngspice(deck: Path, timeout_s: float) -> str:
    proc = subprocess.run([env.tool("ngspice"), "-b", deck.name], cwd=deck.parent, env=env.tool_env(),
                          capture_output=True, text=True, timeout=timeout_s, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    deck.with_suffix(".log").write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice {deck.name} exit {proc.returncode}: {log[-400:]}")
    return log


def size(folder: Path, stem: str, circuit: str, srcs, ports: dict[str, str]) -> list[dict]:
    noise = leeson.read_ascii_raw(folder / f"{stem}_noise.raw")
    f = noise["frequency"]
    lines = [circuit] + [f"Iz_{k} {_node(a, ports)} {_node(b, ports)} dc 0 ac 0" for k, a, b, _ in srcs]
    lines += [".control", "alter Iac acmag=0"]
    for k, *_ in srcs:
        lines += [f"alter Iz_{k} acmag=1", f"ac dec 10 {f[0]:g} {f[-1]:g}",
                  f"wrdata z_{k}.txt mag(v(x1.gp) - v(x1.gn))", f"alter Iz_{k} acmag=0"]
    lines += [".endc", ".end"]
    deck = folder / "trnoise_z.cir"
    deck.write_text("\n".join(lines) + "\n")
    _ngspice(deck, TRAN_TIMEOUT_S)
    out = []
    for k, a, b, keys in srcs:
        zd = np.loadtxt(folder / f"z_{k}.txt", ndmin=2)
        z = np.exp(np.interp(np.log(f), np.log(zd[:, 0]), np.log(np.maximum(zd[:, 1], 1e-30))))
        z = np.where(z > 1e-20, z, 0.0)
        v2 = sum(noise[key] ** 2 for key in keys)
        ok = z > 0
        s_i = np.where(ok, v2 / np.where(ok, z, 1) ** 2, 0)
        sel = ok & (v2 > 0) & (f >= FIT_HZ[0]) & (f <= FIT_HZ[1])
        if sel.sum() < 5:
            continue  # no differential path (e.g. the mirror reference): contributes nothing to the tank
        s_w, k_fl = psd.fit_white_flicker(f[sel], s_i[sel])
        out.append({"key": k, "n1": a, "n2": b, "s_white": s_w, "k_flicker": k_fl})
    return out


def transient(folder: Path, circuit: str, sources: list[dict], ports: dict[str, str], seed: int = SEED) -> np.ndarray:
    scale = 10 ** (SCALE_DB / 10)
    lines = [circuit]
    for s in sources:
        na, namp = psd.trnoise_params(s["s_white"] * scale, s["k_flicker"] * scale * INCLUDE_FLICKER, NT_S)
        lines.append(f"In_{s['key']} {_node(s['n1'], ports)} {_node(s['n2'], ports)} dc 0 "
                     f"trnoise({na:.6e} {NT_S:g} {1 if namp > 0 else 0} {namp:.6e})")
    lines += [".control", f"setseed {seed}", f"tran 2p {T_STOP_S:g} 0 5p",
              "let vd = v(x1.gp) - v(x1.gn)", "wrdata tran_vd.txt vd", "rusage totcputime", ".endc", ".end"]
    deck = folder / "trnoise_tran.cir"
    deck.write_text("\n".join(lines) + "\n")
    _ngspice(deck, TRAN_TIMEOUT_S)
    d = np.loadtxt(folder / "tran_vd.txt", ndmin=2)
    return d[:, :2]


def jitter_estimate(t_s, vd, f0_hz):
    """Accumulated jitter over N periods, fit a + c tau; returns dict with h, its 1-sigma (dB) and curves."""
    tc = pn.rising_crossings_s(t_s, vd)
    tc = tc[tc > T_SETTLE_S]
    if len(tc) < 4 * max(N_PERIODS):
        raise ValueError(f"only {len(tc)} crossings after {T_SETTLE_S:g} s: no steady oscillation")
    tau, sig = pn.accumulated_jitter_s(tc, N_PERIODS)
    a_mat = np.column_stack([np.ones_like(tau), tau])
    w = 1 / sig ** 2  # relative weighting: each point's variance estimate has ~equal relative error
    coef, *_ = np.linalg.lstsq(a_mat * w[:, None], sig ** 2 * w, rcond=None)
    c = float(coef[1])
    f_mean = (len(tc) - 1) / (tc[-1] - tc[0])
    # statistical error: the longest-tau variance averages ~M/N independent windows
    n_ind = (len(tc) - 1) / max(N_PERIODS)
    rel = np.sqrt(2 / n_ind)
    return {"h_hz": c * f_mean ** 2, "c": c, "a_s2": float(coef[0]), "tau_s": tau.tolist(),
            "sigma_s": sig.tolist(), "f_mean_hz": f_mean, "n_cross": len(tc),
            "sigma_db": float(10 * np.log10(1 + rel)), "crossings": tc}


def phase_psd(tc, f_mean_hz, scale_db):
    """Excess phase at each crossing, Welch PSD (hann, 4 segments): L = S_phi/2 (one-sided) - scale."""
    k = np.arange(len(tc))
    phi = 2 * np.pi * f_mean_hz * (tc - (tc[0] + k / f_mean_hz))
    f, s = psd.welch_psd(phi - np.polyval(np.polyfit(k, phi, 1), k), f_mean_hz, nperseg=len(phi) // 4)
    sel = f > 0
    return f[sel], 10 * np.log10(s[sel] / 2) - scale_db


def postprocess(values, conditions):
    folder = Path(conditions["simpath"])
    stem = f"{conditions['filename']}_{conditions['N']}"
    netlist_text = Path(conditions["DUT_path"]).read_text(errors="replace")
    tank_nets, tank = leeson.tank_instances(netlist_text)
    noise = leeson.read_ascii_raw(folder / f"{stem}_noise.raw")
    totals = leeson.device_totals(noise)
    srcs, skipped = _sources(netlist_text, totals, tank, tank_nets)
    circuit = _circuit(folder / f"{conditions['filename']}.spice")
    ports = port_map(netlist_text, circuit)
    sources = size(folder, stem, circuit, srcs, ports)
    t_vd = transient(folder, circuit, sources, ports)
    f0 = values["f0_hz"][0]
    j = jitter_estimate(t_vd[:, 0], t_vd[:, 1], f0)
    l_tran = float(pn.l_from_h(j["h_hz"], leeson.DF_HZ)) - SCALE_DB
    pf, pl = phase_psd(j.pop("crossings"), j["f_mean_hz"], SCALE_DB)
    # Leeson at the same corner and bias, by the same code and the same lin sweep as vco_tb-noise
    # (the dec sweep above is too coarse to interpolate at the resonance: it read 2 dB off)
    y_deck = folder / "trnoise_y.cir"
    y_deck.write_text(circuit + ".control\nnoise v(x1.gp, x1.gn) Iac lin 201 3.5e9 6.5e9 1\nsetplot noise1\n"
                      "set filetype=ascii\nwrite noise_lin.raw\nac lin 201 3.5e9 6.5e9\nlet zd = v(x1.gp) - v(x1.gn)\n"
                      "let yr = real(1/zd)\nlet yi = imag(1/zd)\nwrdata y.txt yr yi\n.endc\n.end\n")
    _ngspice(y_deck, TRAN_TIMEOUT_S)
    t_kelvin = corners.load()[conditions.get("corner", "typ")].temp + 273.15
    lee = leeson.leeson_from_bench(f0, values["v_amp_v"][0], 1.0, leeson.read_ascii_raw(folder / "noise_lin.raw"),
                                   np.loadtxt(folder / "y.txt", ndmin=2), t_kelvin, tank)
    diff = l_tran - lee["l_1mhz_dbc_hz"]
    tol = TOL_DB + 3 * j["sigma_db"]
    skipped_share = sum(float(np.interp(f0, noise["frequency"], totals[k] ** 2)) for k in totals
                        if k.split(".")[2] in skipped) / float(np.interp(f0, noise["frequency"],
                                                                          noise["onoise_spectrum"] ** 2))
    record = {"corner": conditions.get("corner"), "l_tran_dbc_hz": l_tran, "l_leeson_dbc_hz": lee["l_1mhz_dbc_hz"],
              "diff_db": diff, "expected_diff_db": PM_ONLY_DB, "tol_db": tol, "scale_db": SCALE_DB,
              "nt_s": NT_S, "t_stop_s": T_STOP_S, "seed": SEED, "sources": sources, "skipped": skipped,
              "skipped_share": skipped_share, "pn_f_hz": pf.tolist(), "pn_l_dbc_hz": pl.tolist(), **j}
    record["include_flicker"] = INCLUDE_FLICKER
    (folder / "trnoise.json").write_text(json.dumps(record, indent=1))
    return {"l_tran_dbc_hz": [l_tran], "tran_minus_leeson_db": [diff],
            "tran_check_error_db": [abs(diff - PM_ONLY_DB) - tol]}
