"""Stage 2 of vco_tb-trnoise: transient-noise phase noise of the VCO, compared with Leeson (README section 4).

Stage 1 (the bench, run by the datasheet runner) left <stem>_noise.raw (.noise across the tank, dec 10 from
100 kHz to 20 GHz, every contribution) and f0/amplitude. Here:
1. Leeson at the same corner and bias by the same code as vco_tb-noise (lin sweep around f0), and the tank
   conductance G_tank it implies.
2. Sources, from the block netlist (conditions DUT_path): every noisy two-terminal instance gets its own
   source between its own terminals (MOS drain-source, resistor end to end; this includes the varactor gate
   feeds and the bias divider: their LOW-frequency noise moves the varactor gates, which .noise at f0 cannot
   see); the rest of the tank (kit inductor, MOS varactors, coupling MIMs: passive, thermal) is ONE
   differential source at the tank port, white, sized at f0 so that the whole tank gives 4kT G_tank there.
   MIMs outside the tank are left out (their share of the total at f0 is recorded, < 0.1 %).
3. S_k = v_k^2/|Z_k|^2 with Z_k from .ac with a unit current between the source's terminals, on the SAME
   frequency grids as the .noise runs (dec grid for the 1/f fit, lin grid for the level at f0: the ratio is
   exact on a shared grid; interpolating a Q = 16 resonance across a dec-10 grid is not). White level =
   S_k(f0) - K/f0, K from a white + 1/f fit over 100 kHz-1 GHz.
4. Each source plays a waveform made by ubrio.psd.noise_samples from numpy with an EXPLICIT seed (ngspice-45
   trnoise does not repeat for a given seed: README section 4), flat to F_MAX_HZ (DC, f0, 2 f0, 3 f0), noise
   power raised by SCALE_DB, all through one XSPICE filesource. A noiseless twin runs beside it.
5. Difference method: d_k = t_k(noisy) - t_k(twin) for the rising zero crossings of v(x1.gp)-v(x1.gn) after
   T_SETTLE_S. The twin carries the deterministic drift of the settling bias network (the varactor feeds
   RG x CC ~ 21 ns: the period still drifts by 0.07 ps over 10-150 ns, which alone reads as 700 fs of
   "accumulated jitter" at 32 periods: the old +3..+8 dB) and most of the solver's timing error.
   sigma^2(N) = var(d_{k+N} - d_k) for N = 1..32, fit a + c tau + b tau^2 (jitter_difference), h = c f0^2,
   L = 10 log(h/df^2) - SCALE_DB: the white-FM (1/f^2) part.
6. Expected: L_tran = Leeson only if every source acted as at the static bias point (Leeson's 2FkT/Ps with
   F = 1 is already the phase-only part: it equals the ISF result for a sinusoidal tank, Gamma_rms^2 = 1/2,
   so there is no -3 dB). The measured large-signal excess and the rules: README section 4 and below.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

SCALE_DB = 20.0        # noise power raised by this much (jitter variance is linear in it: README section 4)
NT_S = 20e-12          # sample step of the noise waveforms (linear interpolation between samples)
F_MAX_HZ = 20e9        # noise flat (droop pre-emphasised) to here: DC, f0, 2 f0 and 3 f0 of a 5 GHz VCO
T_STOP_S = 150e-9      # ~720 periods at 5 GHz after the settling time
T_SETTLE_S = 10e-9     # start-up is < 6 ns at every corner (lab 3, 1 mA kick)
N_PERIODS = (1, 2, 4, 8, 16, 32)
SEEDS = (11, 12)       # explicit: one transient per seed (numpy generator), pooled; recorded in trnoise.json
INCLUDE_FLICKER = True
FLICKER_FIT_HZ = (1e5, 1e9)
NOISE_DEC = "dec 10 1e5 2e10"    # exactly the bench's .noise sweep (templates/vco_tb-trnoise.sch)
NOISE_LIN = "lin 201 3.5e9 6.5e9"  # exactly vco_tb-noise's lin sweep
TRAN_STEP = "tran 2p {t_stop:g} 0 5p"
TRAN_TIMEOUT_S = 3600   # per ngspice call: generous, the machine may be shared (a stuck deck still ends)
JOBS = int(os.environ.get("UBRIO_TRNOISE_JOBS", "2"))  # ngspice runs side by side in stage 2
# Pass rules (README section 4; restated 2026-12-16 from the measured decomposition, once, not per run):
# 1. method check, tank alone (passive, stationary: no cyclostationary ambiguity): the transient must give the
#    tank's LARGE-SIGNAL phase sensitivity, measured independently by isf_measure.py: +1.9 dB over Leeson(F=1)
#    at typ (ISF -117.4 against Leeson -119.3). |d_tank - TANK_EXPECTED_DB| <= TANK_TOL_DB + 3 s_tank/sqrt(n).
# 2. whole VCO, white-FM part: LOW_DB <= L_tran - Leeson <= HIGH_DB, each bound widened by 3 s/sqrt(n).
#    Low: every source group's large-signal transfer measured 1.5-4.8x its static one (decomposition), so a
#    reading below Leeson means under-driven sources (sizing, bandwidth). High: Leeson may be optimistic for
#    the white part by the measured worst (+6.8 dB, ff) and 1.2 dB more; beyond that Leeson no longer stands
#    for the large-signal VCO (its spec margin is 10.8 dB).
TANK_EXPECTED_DB = 1.9
TANK_TOL_DB = 1.0
SIGMA_TANK_DB = 0.7    # 1-sigma of one tank-only run: 0.65 dB measured, 8 seeds (13-20) x typ/ff/ss, 21 dof, on
#                        the VCO with the varactor-bias low-pass (README 4.5); the first 0.45 came from 3 seeds at typ
LOW_DB = 0.0
HIGH_DB = 8.0
SIGMA_RUN_DB = 0.9     # 1-sigma of one whole-VCO run: 4 seeds at ff, the widest corner (README section 4); re-measured
#                        on the low-pass VCO: 0.59 dB pooled (6 seeds 11-16 x typ/ff/ss, 15 dof; ff 0.52): 0.9 kept
TANK_SEEDS = (13, 14, 15)  # pooled (mean of h): one seed let a 2.4-sigma run decide the rule (ss, seed 13, README 4.5)


def _sources(netlist_text: str, totals: dict, tank: set[str], tank_nets: set[str]):
    """[(key, n1, n2, [noise vector keys])]: one per noisy two-terminal instance (tank resistors included),
    one for the rest of the tank (differential, at the tank port); and the instances left out."""
    by_inst: dict[str, list[str]] = {}
    for k in totals:
        parts = k.split(".")
        if len(parts) > 2 and parts[1] == leeson.INSTANCE_PATH:
            by_inst.setdefault(parts[2], []).append(k)
    out, skipped, lumped = [], [], []
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        name = tok[0].lower()
        pos = [t.lower() for t in tok[1:] if "=" not in t]
        model = pos[-1]
        if name not in by_inst:
            continue
        n1 = n2 = None
        if "mos" in model:
            n1, n2 = pos[0], pos[2]
        elif model in leeson.RESISTORS:
            n1, n2 = pos[0], pos[1]
        if n1 is None or n1 == n2:
            (lumped if name in tank else skipped).append(name)
            continue
        out.append((name, n1, n2, by_inst[name]))
    a, b = sorted(n for n in tank_nets if n in {"gp", "gn"}) or sorted(tank_nets)[:2]
    out.append(("tank", a, b, [k for inst in lumped for k in by_inst.get(inst, [])]))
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


def leeson_here(folder: Path, circuit: str, f0: float, amp: float, tank: set[str], t_kelvin: float) -> dict:
    """Leeson at this corner/bias by vco_noise_post's code on vco_tb-noise's lin sweep; keeps noise_lin.raw."""
    deck = folder / "trnoise_y.cir"
    deck.write_text(circuit + f".control\nset num_threads=1\nnoise v(x1.gp, x1.gn) Iac {NOISE_LIN} 1\nsetplot noise1\n"
                    "set filetype=ascii\nwrite noise_lin.raw\n"
                    f"ac {NOISE_LIN}\nlet zd = v(x1.gp) - v(x1.gn)\n"
                    "let yr = real(1/zd)\nlet yi = imag(1/zd)\nwrdata y.txt yr yi\n.endc\n.end\n")
    _ngspice(deck, TRAN_TIMEOUT_S)
    return leeson.leeson_from_bench(f0, amp, 1.0, leeson.read_ascii_raw(folder / "noise_lin.raw"),
                                    np.loadtxt(folder / "y.txt", ndmin=2), t_kelvin, tank)


def _on_grid(zfile: Path, f: np.ndarray) -> np.ndarray:
    """|Z| on the .noise grid. The same sweep arguments give the same points for lin; for dec, ngspice's
    .ac spreads the points over start..stop while .noise steps exactly 10^(1/10): up to 0.25 % apart at
    the top (harmless on the smooth dec grid, which only feeds the 1/f fit; the level at f0 comes from lin)."""
    zd = np.loadtxt(zfile, ndmin=2)
    if len(zd) != len(f) or not np.allclose(zd[:, 0], f, rtol=3e-3):
        raise ValueError(f"{zfile.name}: .ac grid differs from the .noise grid (sizing needs the same points)")
    return zd[:, 1]


def size(folder: Path, stem: str, circuit: str, srcs, ports: dict[str, str], f0: float,
         g_tank: float, t_kelvin: float, tank: set[str]) -> list[dict]:
    """Equivalent noise current of every source: white at f0 and 1/f from the dec sweep (module doc, 3.)."""
    dec = leeson.read_ascii_raw(folder / f"{stem}_noise.raw")
    lin = leeson.read_ascii_raw(folder / "noise_lin.raw")
    lines = [circuit] + [f"Iz_{k} {_node(a, ports)} {_node(b, ports)} dc 0 ac 0" for k, a, b, _ in srcs]
    lines += [".control", "set num_threads=1", "alter Iac acmag=0"]
    for k, *_ in srcs:
        lines += [f"alter Iz_{k} acmag=1",
                  f"ac {NOISE_DEC}", f"wrdata zdec_{k}.txt mag(v(x1.gp) - v(x1.gn))",
                  f"ac {NOISE_LIN}", f"wrdata zlin_{k}.txt mag(v(x1.gp) - v(x1.gn))",
                  f"alter Iz_{k} acmag=0"]
    lines += [".endc", ".end"]
    deck = folder / "trnoise_z.cir"
    deck.write_text("\n".join(lines) + "\n")
    _ngspice(deck, TRAN_TIMEOUT_S)
    s_tot_f0 = float(np.interp(f0, lin["frequency"], lin["onoise_spectrum"] ** 2))
    s_rest_tank = 0.0  # tank resistors with their own source: the lumped port source gets the remainder
    out = []
    for k, a, b, keys in srcs:
        rec = {"key": k, "n1": a, "n2": b}
        v2_lin = sum(lin[key] ** 2 for key in keys) if keys else np.zeros_like(lin["frequency"])
        rec["share_f0"] = float(np.interp(f0, lin["frequency"], v2_lin)) / s_tot_f0
        if k == "tank":
            out.append(rec)
            continue
        f = dec["frequency"]
        z = _on_grid(folder / f"zdec_{k}.txt", f)
        zl = _on_grid(folder / f"zlin_{k}.txt", lin["frequency"])
        v2 = sum(dec[key] ** 2 for key in keys)
        ok = (z > 1e-20 * z.max()) & (v2 > 0)
        sel = ok & (f >= FLICKER_FIT_HZ[0]) & (f <= FLICKER_FIT_HZ[1])
        if sel.sum() < 5 or not np.any(zl > 0):
            continue  # no differential path (e.g. the mirror reference alone): nothing reaches the tank
        s_i = v2[sel] / z[sel] ** 2
        _, k_fl = psd.fit_white_flicker(f[sel], s_i)
        s_f0 = float(np.exp(np.interp(np.log(f0), np.log(lin["frequency"]),
                                      np.log(np.maximum(v2_lin, 1e-300) / np.maximum(zl, 1e-30) ** 2))))
        rec.update(s_f0=s_f0, s_white=max(s_f0 - k_fl / f0, 0.0), k_flicker=k_fl,
                   s_1mhz=float(np.exp(np.interp(np.log(1e6), np.log(f[ok]), np.log(v2[ok] / z[ok] ** 2)))))
        if k in tank:  # a tank resistor (varactor feed) with its own source
            s_rest_tank += rec["s_f0"] * float(np.interp(f0, lin["frequency"], zl)) ** 2
        out.append(rec)
    # lumped rest of the tank: the whole tank gives 4kT G_tank at f0 (exactly Leeson's tank)
    zport = np.interp(f0, lin["frequency"], np.abs(1 / (_y_complex(folder))))
    s_port_tank = 4 * pn.K_BOLTZMANN * t_kelvin * g_tank
    tank_rec = next(r for r in out if r["key"] == "tank")
    tank_rec.update(s_white=max(s_port_tank - s_rest_tank / zport ** 2, 0.0), k_flicker=0.0,
                    s_f0=s_port_tank, g_tank=g_tank)
    return out


def _y_complex(folder: Path) -> np.ndarray:
    y = np.loadtxt(folder / "y.txt", ndmin=2)
    return y[:, 1] + 1j * y[:, 3]


def noise_deck(folder: Path, tag: str, circuit: str, sources: list[dict], ports: dict[str, str],
               seed: int | None, keys=None, flicker: bool = INCLUDE_FLICKER, scale_db: float = SCALE_DB,
               t_stop: float = T_STOP_S) -> Path:
    """One transient deck: every source (or those in keys) plays a waveform made by numpy with this seed
    through ONE XSPICE filesource (a column per source; linear interpolation between the NT_S samples).
    A PWL source per device would do the same but ngspice searches a PWL from its start at every time
    point: 7500-point PWLs made each 150 ns run ~25x slower. seed None: the noiseless twin (no source)."""
    n = int(np.ceil(t_stop / NT_S)) + 2
    n += n % 2
    lines = [circuit]
    if seed is not None:
        rng = np.random.default_rng(seed)
        scale = 10 ** (scale_db / 10)
        cols, ports_used = [np.arange(n) * NT_S], []
        for s in sources:  # every source draws, in order, so a subset keeps each waveform of the full set
            x = psd.noise_samples(rng, s["s_white"] * scale, s["k_flicker"] * scale * flicker, NT_S, n, F_MAX_HZ)
            x[0] = 0.0  # the operating point sees no noise: a random DC value at t = 0 would offset the
            # varactor-gate nodes (RG x CC = 21 ns) and read as a decaying frequency offset (~100 ps of drift)
            if keys is None or s["key"] in keys:
                cols.append(x)
                ports_used.append(f"%id({_node(s['n1'], ports)} {_node(s['n2'], ports)})")
        np.savetxt(folder / f"{tag}_noise.txt", np.column_stack(cols), fmt="%.8e")
        k = len(ports_used)
        lines += [f"anoise [{' '.join(ports_used)}] noisesrc",
                  f".model noisesrc filesource (file=\"{tag}_noise.txt\" amploffset=[{' '.join(['0'] * k)}] "
                  f"amplscale=[{' '.join(['1'] * k)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    lines += [".control", "set num_threads=1", TRAN_STEP.format(t_stop=t_stop), "let vd = v(x1.gp) - v(x1.gn)",
              f"wrdata {tag}_vd.txt vd", "rusage totcputime", ".endc", ".end"]
    deck = folder / f"{tag}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_decks(decks: list[Path], jobs: int = JOBS) -> list[np.ndarray]:
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(lambda d: _ngspice(d, TRAN_TIMEOUT_S), decks))
    return [np.loadtxt(d.with_name(d.stem + "_vd.txt"), ndmin=2)[:, :2] for d in decks]


def crossings(t_vd: np.ndarray) -> np.ndarray:
    tc = pn.rising_crossings_s(t_vd[:, 0], t_vd[:, 1])
    tc = tc[tc > T_SETTLE_S]
    if len(tc) < 4 * max(N_PERIODS):
        raise ValueError(f"only {len(tc)} crossings after {T_SETTLE_S:g} s: no steady oscillation")
    return tc


def jitter_difference(tc_noisy: np.ndarray, tc_twin: np.ndarray) -> dict:
    """Accumulated jitter of the noise alone: d_k = t_k(noisy) - t_k(twin), sigma^2(N) = var(d_{k+N} - d_k)
    (eq. (8) of winkler_ihp_sige_lna_low_jitter_osc.txt, line 115, on the difference), fitted over N_PERIODS as
    a + c tau + b tau^2: a = white timing noise and solver error, c = WHITE frequency noise (the 1/f^2 part
    of L that Leeson describes), b = frequency noise correlated over >> 6 ns (the varactor-bias FM below its
    ~7 MHz corner, flicker): its level at 1 MHz is not measurable in 150 ns (bias_fm.py computes it).
    h = c f0^2 (f0 from the twin)."""
    # pair the first crossings: either list may start one crossing later, because a crossing within a jitter
    # of T_SETTLE_S falls on one side of the cut in one run and on the other in the other (seen: ff, tank seed 19)
    i0 = int(np.argmin(np.abs(tc_noisy - tc_twin[0])))
    j0 = int(np.argmin(np.abs(tc_twin - tc_noisy[0])))
    if abs(tc_twin[j0] - tc_noisy[0]) < abs(tc_noisy[i0] - tc_twin[0]):
        tc_twin, i0 = tc_twin[j0:], 0
    m = min(len(tc_twin), len(tc_noisy) - i0)
    d = tc_noisy[i0:i0 + m] - tc_twin[:m]
    period = (tc_twin[m - 1] - tc_twin[0]) / (m - 1)
    if abs(d[0]) > 0.25 * period or np.max(np.abs(np.diff(d))) > 0.25 * period:
        raise ValueError("noisy and noiseless crossings do not pair up (a period gained or lost): noise too large")
    var = np.array([np.var(d[n:] - d[:-n]) for n in N_PERIODS])
    tau = np.array(N_PERIODS) * period
    a_mat = np.column_stack([np.ones_like(tau), tau, tau ** 2])
    w = 1 / var  # equal relative weight per point
    coef, *_ = np.linalg.lstsq(a_mat * w[:, None], var * w, rcond=None)
    f0 = 1 / period
    return {"h_hz": float(max(coef[1], 0.0) * f0 ** 2), "a_s2": float(coef[0]), "b_1": float(coef[2]),
            "tau_s": tau.tolist(), "sigma_s": np.sqrt(var).tolist(), "f_mean_hz": f0, "n_cross": int(m), "d_s": d}


def l_of(h_hz: float, scale_db: float = SCALE_DB) -> float:
    return float(pn.l_from_h(max(h_hz, 1e-300), leeson.DF_HZ)) - scale_db


def phase_psd(d_s: np.ndarray, f0_hz: float, scale_db: float):
    """Phase PSD of the noise-induced excess phase 2 pi f0 d_k (Welch, hann, 4 segments): L = S_phi/2 - scale."""
    phi = 2 * np.pi * f0_hz * d_s
    k = np.arange(len(phi))
    f, s = psd.welch_psd(phi - np.polyval(np.polyfit(k, phi, 1), k), f0_hz, nperseg=len(phi) // 4)
    sel = f > 0
    return f[sel], 10 * np.log10(s[sel] / 2) - scale_db


def leeson_subset(lin: dict, f0: float, tank: set[str], keys: set[str], l_tank_only: float) -> float:
    """Leeson for the tank plus the listed source keys only: L_tank(F=1) + 10 log F_subset (same port)."""
    totals = leeson.device_totals(lin)
    tank_keys, rest = leeson.split_tank(totals, tank)
    s = lambda ks: sum(float(np.interp(f0, lin["frequency"], totals[k] ** 2)) for k in ks)  # noqa: E731
    extra = [k for k in totals if k.split(".")[2] in keys and k not in tank_keys]
    return l_tank_only + 10 * np.log10(1 + s(extra) / s(tank_keys))


def prepare(conditions, values) -> dict:
    """Stage 2 up to the sized sources (shared by postprocess and the decomposition CLI)."""
    folder = Path(conditions["simpath"])
    stem = f"{conditions['filename']}_{conditions['N']}"
    netlist_text = Path(conditions["DUT_path"]).read_text(errors="replace")
    tank_nets, tank = leeson.tank_instances(netlist_text)
    dec = leeson.read_ascii_raw(folder / f"{stem}_noise.raw")
    srcs, skipped = _sources(netlist_text, leeson.device_totals(dec), tank, tank_nets)
    circuit = _circuit(folder / f"{conditions['filename']}.spice")
    ports = port_map(netlist_text, circuit)
    t_kelvin = corners.load()[conditions.get("corner", "typ")].temp + 273.15
    f0, amp = values["f0_hz"][0], values["v_amp_v"][0]
    lee = leeson_here(folder, circuit, f0, amp, tank, t_kelvin)
    sources = size(folder, stem, circuit, srcs, ports, f0, 1 / lee["rp_ohm"], t_kelvin, tank)
    lin = leeson.read_ascii_raw(folder / "noise_lin.raw")
    totals = leeson.device_totals(lin)
    s_tot = float(np.interp(f0, lin["frequency"], lin["onoise_spectrum"] ** 2))
    skipped_share = sum(float(np.interp(f0, lin["frequency"], totals[k] ** 2)) for k in totals
                        if k.split(".")[2] in skipped) / s_tot
    return {"folder": folder, "circuit": circuit, "ports": ports, "sources": sources, "tank": tank,
            "leeson": lee, "lin": lin, "f0": f0, "skipped": skipped, "skipped_share": skipped_share,
            "l_tank_only": lee["l_1mhz_dbc_hz"] - 10 * np.log10(lee["noise_factor"])}


def measure_many(prep: dict, specs: list[dict], t_stop: float = T_STOP_S, jobs: int = JOBS) -> list[dict]:
    """Several measurements sharing one noiseless twin, every transient in one pool. spec: seeds, keys
    (None: all sources), flicker, scale_db, tag. Returns per spec: L per seed and pooled (mean of h)."""
    folder, circuit, ports, sources = prep["folder"], prep["circuit"], prep["ports"], prep["sources"]
    twin_deck = noise_deck(folder, f"twin_{t_stop * 1e9:.0f}ns", circuit, sources, ports, None, t_stop=t_stop)
    twin_vd = twin_deck.with_name(twin_deck.stem + "_vd.txt")
    # the twin depends on the deck only: reused when this very deck already ran here (decomposition runs)
    done = folder / (twin_deck.stem + ".done")
    reuse = twin_vd.exists() and done.exists() and done.read_text() == twin_deck.read_text()
    decks = [] if reuse else [twin_deck]
    owners = []
    for i, sp in enumerate(specs):
        for seed in sp["seeds"]:
            decks.append(noise_deck(folder, f"{sp.get('tag', 'tr')}_s{seed}", circuit, sources, ports, seed,
                                    sp.get("keys"), sp.get("flicker", INCLUDE_FLICKER),
                                    sp.get("scale_db", SCALE_DB), t_stop))
            owners.append(i)
    runs = run_decks(decks, jobs)
    if not reuse:
        done.write_text(twin_deck.read_text())
        runs = runs[1:]
    twin = crossings(np.loadtxt(twin_vd, ndmin=2)[:, :2])
    out = []
    for i, sp in enumerate(specs):
        scale_db = sp.get("scale_db", SCALE_DB)
        per = [jitter_difference(crossings(r), twin) for r, o in zip(runs, owners) if o == i]
        h = float(np.mean([p["h_hz"] for p in per]))
        keys = sp.get("keys")
        out.append({"l_tran_dbc_hz": l_of(h, scale_db), "l_seeds_dbc_hz": [l_of(p["h_hz"], scale_db) for p in per],
                    "seeds": list(sp["seeds"]), "per_seed": per, "scale_db": scale_db,
                    "flicker": sp.get("flicker", INCLUDE_FLICKER),
                    "keys": sorted(keys) if keys is not None else "all"})
    return out


def measure(prep: dict, seeds=SEEDS, keys=None, flicker: bool = INCLUDE_FLICKER, scale_db: float = SCALE_DB,
            tag: str = "tr", t_stop: float = T_STOP_S, jobs: int = JOBS) -> dict:
    """Transients for each seed plus the twin; L per seed and pooled (mean of h over seeds)."""
    return measure_many(prep, [{"seeds": seeds, "keys": keys, "flicker": flicker, "scale_db": scale_db,
                                "tag": tag}], t_stop, jobs)[0]


def power_sum_db(*l_db: float) -> float:
    """Sum of independent phase-noise terms given in dBc/Hz (powers add)."""
    return float(10 * np.log10(np.sum(10 ** (np.asarray(l_db, dtype=float) / 10))))


def rule(diff_db: float, n_seeds: int) -> tuple[float, float]:
    """Whole VCO: (3 sigma widening, error); error = distance outside [LOW_DB, HIGH_DB] minus the widening."""
    widen = 3 * SIGMA_RUN_DB / np.sqrt(n_seeds)
    return widen, max(LOW_DB - diff_db, diff_db - HIGH_DB) - widen


def rule_tank(diff_db: float, n_seeds: int) -> tuple[float, float]:
    """Tank alone: (tolerance, error); error = |diff - TANK_EXPECTED_DB| - tolerance."""
    tol = TANK_TOL_DB + 3 * SIGMA_TANK_DB / np.sqrt(n_seeds)
    return tol, abs(diff_db - TANK_EXPECTED_DB) - tol


def postprocess(values, conditions):
    prep = prepare(conditions, values)
    m, m_tank = measure_many(prep, [{"seeds": SEEDS, "tag": "tr"},
                                    {"seeds": TANK_SEEDS, "keys": {"tank"}, "tag": "tank"}])
    lee = prep["leeson"]
    import bias_fm  # noqa: E402  (imports this module: late)
    bfm = bias_fm.bias_fm(prep, Path(conditions["DUT_path"]).read_text(errors="replace"),
                          float(conditions.get("vtune", 0.6)))
    diff = m["l_tran_dbc_hz"] - lee["l_1mhz_dbc_hz"]
    tol, err = rule(diff, len(SEEDS))
    d_tank = m_tank["l_tran_dbc_hz"] - prep["l_tank_only"]
    tol_tank, err_tank = rule_tank(d_tank, len(TANK_SEEDS))
    first = m["per_seed"][0]
    pf, pl = phase_psd(first["d_s"], first["f_mean_hz"], SCALE_DB)
    for p in m["per_seed"] + m_tank["per_seed"]:
        p.pop("d_s")
    record = {"corner": conditions.get("corner"), "l_tran_dbc_hz": m["l_tran_dbc_hz"],
              "l_seeds_dbc_hz": m["l_seeds_dbc_hz"], "l_leeson_dbc_hz": lee["l_1mhz_dbc_hz"],
              "noise_factor": lee["noise_factor"], "diff_db": diff, "band_db": [LOW_DB, HIGH_DB],
              "widen_db": tol, "error_db": err, "tank": {
                  "l_tran_dbc_hz": m_tank["l_tran_dbc_hz"], "l_leeson_f1_dbc_hz": prep["l_tank_only"],
                  "diff_db": d_tank, "expected_diff_db": TANK_EXPECTED_DB, "tol_db": tol_tank,
                  "error_db": err_tank, "seeds": list(TANK_SEEDS), "per_seed": m_tank["per_seed"]},
              "scale_db": SCALE_DB, "nt_s": NT_S, "f_max_hz": F_MAX_HZ,
              "t_stop_s": T_STOP_S, "seeds": list(SEEDS), "n_periods": list(N_PERIODS), "sources": prep["sources"],
              "skipped": prep["skipped"], "skipped_share": prep["skipped_share"], "include_flicker": INCLUDE_FLICKER,
              "per_seed": m["per_seed"], "pn_f_hz": pf.tolist(), "pn_l_dbc_hz": pl.tolist(),
              "n_cross": first["n_cross"], "f_mean_hz": first["f_mean_hz"],
              "bias_fm": {k: v for k, v in bfm.items() if k not in ("f_hz", "s_v2_hz")}}
    # the VCO's phase noise at 1 MHz as the spec row judges it (README 4.4): Leeson (white noise near f0) and the
    # varactor-bias FM (low-frequency noise on the varactor gates) are independent: powers add
    l_total = power_sum_db(lee["l_1mhz_dbc_hz"], bfm["l_bias_fm_dbc_hz"])
    l_total_tran = power_sum_db(m["l_tran_dbc_hz"], bfm["l_bias_fm_dbc_hz"])
    record.update(l_total_dbc_hz=l_total, l_total_tran_dbc_hz=l_total_tran)
    (prep["folder"] / "trnoise.json").write_text(json.dumps(record, indent=1))
    return {"l_tran_dbc_hz": [m["l_tran_dbc_hz"]], "tran_minus_leeson_db": [diff], "tran_check_error_db": [err],
            "tank_minus_leeson_db": [d_tank], "tank_check_error_db": [err_tank],
            "l_bias_fm_dbc_hz": [bfm["l_bias_fm_dbc_hz"]], "k_vtune_hz_v": [bfm["k_vtune_hz_v"]],
            "l_total_dbc_hz": [l_total], "l_total_tran_dbc_hz": [l_total_tran]}
