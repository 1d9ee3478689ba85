"""Size trnoise sources from .noise at a static bias point, and check them with a transient (Welch).

Method (handout: labs/lab4_noise/README.md):
1. `.noise` at the bias point gives each device's output noise density v_k(f) [V/sqrt(Hz)].
2. `.ac` with a unit current between the device's noise nodes gives |Z_k(f)| [ohm]; the device's
   equivalent noise current is S_k(f) = v_k^2 / |Z_k|^2 [A^2/Hz], fitted as S_w + K/f.
3. A trnoise current source per device (ubrio.psd.trnoise_params) reproduces S_k in .tran,
   where the devices themselves are noiseless.
4. The transient output PSD (Welch) is compared with the .noise total in frequency bands.

Usage: python trnoise_sizing.py cg|vco [--corner typ] [--out DIR]
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, asdict
from pathlib import Path

import jinja2
import numpy as np

HERE = Path(__file__).resolve().parent
LAB = HERE.parents[1]
REPO = LAB.parents[1]
sys.path.insert(0, str(REPO / "src"))

from ubrio import corners, env, psd  # noqa: E402


@dataclass
class Device:
    key: str      # short name used in source names and files
    noise: str    # ngspice .noise vector of the device's total contribution
    n1: str       # noise current flows n1 -> n2 through the source (orientation is irrelevant)
    n2: str
    s_white: float = 0.0
    k_flicker: float = 0.0
    na: float = 0.0
    namp: float = 0.0


@dataclass
class Bench:
    name: str
    circuit: Path
    bias: str                     # control lines setting the bias point
    out: str                      # output expression, e.g. v(out)
    src: str                      # .noise input source
    devices: list[Device]
    op_vectors: str = ""
    nt_s: float = 20e-12          # trnoise sample step: white up to 1/(2 nt) = 25 GHz
    t_stop_s: float = 20e-6       # Welch resolution ~ 8/t_stop with 8 segments
    fit_lo_hz: float = 1e3
    fit_hi_hz: float = 1e9
    bands_hz: list = field(default_factory=lambda: [(1e6, 3e6), (3e6, 1e7), (1e7, 1e8), (1e8, 1e9),
                                                    (1e9, 5e9)])
    models: bool = False


def cg_bench() -> Bench:
    ng = LAB / "ngspice"
    return Bench(
        name="cg_stage", circuit=ng / "cg_stage.spice", bias=(ng / "cg_stage_bias.spice").read_text(),
        out="v(out)", src="Vin",
        op_vectors="@n.xm1.nsg13_lv_nmos[ids] v(out) v(s) v(g)",
        devices=[Device("m1", "onoise_n.xm1.nsg13_lv_nmos", "out", "s"),
                 Device("rd", "onoise_n.xrd.nr1", "vdd", "out"),
                 Device("rs", "onoise_n.xrs.nr1", "s", "in")])


BENCHES = {"cg": cg_bench}


def _render(template: str, folder: Path, bench: Bench, corner: str, **extra) -> Path:
    env_j = jinja2.Environment(loader=jinja2.FileSystemLoader(str(LAB / "ngspice")), keep_trailing_newline=True)
    text = env_j.get_template(template).render(
        corner=corner, circuit=str(bench.circuit), bias=bench.bias, out=bench.out, src=bench.src,
        devices=bench.devices, op_vectors=bench.op_vectors or "v(0)", ppd=20, f_lo=f"{bench.fit_lo_hz:g}",
        f_hi="10G", nt=f"{bench.nt_s:g}", t_stop=f"{bench.t_stop_s:g}",
        models=str(REPO / "models") if bench.models else "", **extra)
    deck = folder / template.replace(".j2", "").replace(".spice", ".cir")
    deck.write_text(text)
    return deck


def _ngspice(deck: Path, timeout_s: float) -> None:
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        # passive OpenMP wait: ngspice-45's second thread spins on a loaded machine (vco_trnoise_post._env)
        code = subprocess.run([env.tool("ngspice"), "-b", deck.name], cwd=deck.parent,
                              env=env.tool_env(),
                              stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s).returncode
    text = log.read_text(errors="replace")
    if code != 0 or "error" in text.lower() and "no error" not in text.lower():
        tail = "\n".join(l for l in text.splitlines() if not l.startswith("Reference value"))[-1500:]
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}):\n{tail}")


def _cols(path: Path) -> np.ndarray:
    """wrdata file -> (f, y1, y2, ...) (wrdata repeats the scale before every vector)."""
    d = np.loadtxt(path, ndmin=2)
    return np.column_stack([d[:, 0]] + [d[:, i] for i in range(1, d.shape[1], 2)])


def size_sources(bench: Bench, folder: Path, corner: str = "typ") -> dict:
    """Steps 1-3: returns the .noise spectra and fills each Device's trnoise parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    env.write_spiceinit(folder)
    corners.write_includes(folder)
    _ngspice(_render("noise_sizing.spice.j2", folder, bench, corner), 300)
    n = _cols(folder / "noise.txt")
    f, total = n[:, 0], n[:, 1]
    out = {"f_hz": f, "onoise_v2_hz": total ** 2, "devices": {}}
    for i, d in enumerate(bench.devices):
        z = _cols(folder / f"z_{d.key}.txt")[:, 1]
        s_i = n[:, 2 + i] ** 2 / z ** 2
        d.s_white, d.k_flicker = psd.fit_white_flicker(f, s_i, bench.fit_lo_hz, bench.fit_hi_hz)
        d.na, d.namp = psd.trnoise_params(d.s_white, d.k_flicker, bench.nt_s)
        out["devices"][d.key] = {"s_i_a2_hz": s_i, "z_ohm": z, "v2_hz": n[:, 2 + i] ** 2}
        out.setdefault("white_v2_hz", np.zeros_like(f))
        out["white_v2_hz"] = out["white_v2_hz"] + d.s_white * z ** 2
    out["op"] = np.loadtxt(folder / "op.txt", ndmin=2)[0, 1::2].tolist()
    return out


def check_transient(bench: Bench, folder: Path, corner: str = "typ", seeds=(1,),
                    timeout_s: float = 600, jobs: int = 2) -> dict:
    """Step 4: transient with the sized sources, one run per seed (fixed seeds, run side by side);
    Welch PSD of the output of each run, averaged over the runs."""
    def one(seed):
        sub = folder / f"seed{seed}"
        sub.mkdir(parents=True, exist_ok=True)
        env.write_spiceinit(sub)
        corners.write_includes(sub)
        _ngspice(_render("tran_check.spice.j2", sub, bench, corner, seed=seed), timeout_s)
        d = np.loadtxt(sub / "tran.txt", ndmin=2)
        t, v = d[:, 0], d[:, 1]
        fs = 1.0 / (t[1] - t[0])
        f, p = psd.welch_psd(v - v.mean(), fs)
        return f, p, fs
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, seeds))
    n = min(len(r[0]) for r in runs)  # equal lengths in practice; guard against an off-by-one sample
    return {"f_hz": runs[0][0][:n], "psd_v2_hz": np.mean([r[1][:n] for r in runs], axis=0),
            "fs_hz": runs[0][2], "seeds": list(seeds)}


FLICKER_SHORTFALL_DB = 2.0  # measured 1/f realisation short-fall of ngspice trnoise in low Welch bins (README)


def tolerance_db(f_lo_hz, f_hi_hz, t_stop_s, flicker_share=0.0, n_seg=8, n_runs=1):
    """Allowed |transient/.noise| in dB over a band: 0.3 dB (fit and sizing) plus 3 sigma of the
    Welch estimate, plus the 1/f share of the band times the measured 1/f short-fall (2 dB).
    With nperseg = N/8 (hann, 50 % overlap: 15 segments) a band of B/df bins, df = n_seg/t_stop,
    averages ~15 B/df independent periodogram values per run, n_runs independent runs (seeds):
    sigma ~ 1/sqrt(15 B/df n_runs). The 1/f short-fall is systematic: averaging does not remove it."""
    n_bins = max(1.0, (f_hi_hz - f_lo_hz) * t_stop_s / n_seg)
    return 0.3 + 3 * 4.343 / np.sqrt(15 * n_bins * n_runs) + FLICKER_SHORTFALL_DB * flicker_share


def compare(noise: dict, tran: dict, bands_hz, t_stop_s: float, n_runs: int = 1) -> list[dict]:
    """Band-mean ratio transient/.noise (in dB) over each band, with its tolerance."""
    rows = []
    for lo, hi in bands_hz:
        ref = psd.band_mean(noise["f_hz"], noise["onoise_v2_hz"], lo, hi)
        sim = psd.band_mean(tran["f_hz"], tran["psd_v2_hz"], lo, hi)
        share = 1.0 - psd.band_mean(noise["f_hz"], noise["white_v2_hz"], lo, hi) / ref
        rows.append({"f_lo_hz": lo, "f_hi_hz": hi, "noise_v2_hz": ref, "tran_v2_hz": sim,
                     "ratio_db": float(10 * np.log10(sim / ref)),
                     "flicker_share": float(share),
                     "tol_db": float(tolerance_db(lo, hi, t_stop_s, max(share, 0.0), n_runs=n_runs))})
    return rows


def run(which: str, folder: Path, corner: str = "typ", t_stop_s: float | None = None,
        bands_hz=None, seeds=(1,), nt_s: float | None = None, jobs: int = 2, timeout_s: float = 600) -> dict:
    bench = BENCHES[which]()
    if t_stop_s:
        bench.t_stop_s = t_stop_s
    if nt_s:
        bench.nt_s = nt_s
    if bands_hz:
        bench.bands_hz = bands_hz
    noise = size_sources(bench, folder, corner)
    tran = check_transient(bench, folder, corner, seeds=seeds, jobs=jobs, timeout_s=timeout_s)
    rows = compare(noise, tran, bench.bands_hz, bench.t_stop_s, n_runs=len(seeds))
    summary = {"bench": bench.name, "corner": corner, "op": noise["op"], "seeds": list(seeds),
               "t_stop_s": bench.t_stop_s, "nt_s": bench.nt_s,
               "devices": [asdict(d) for d in bench.devices], "bands": rows}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    np.savez(folder / "spectra.npz", f_noise=noise["f_hz"], s_noise=noise["onoise_v2_hz"],
             f_tran=tran["f_hz"], s_tran=tran["psd_v2_hz"])
    return summary


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--seeds", default="1", help="comma list of trnoise seeds (runs averaged)")
    ap.add_argument("--t-stop", type=float, default=None)
    ap.add_argument("--timeout", type=float, default=600, help="seconds per transient")
    ap.add_argument("--nt", type=float, default=None, help="trnoise sample step [s]")
    a = ap.parse_args()
    folder = a.out or env.build_dir() / "lab4" / f"trnoise_{a.bench}_{a.corner}"
    s = run(a.bench, folder, a.corner, t_stop_s=a.t_stop, seeds=[int(x) for x in a.seeds.split(",")], nt_s=a.nt,
            timeout_s=a.timeout)
    print(json.dumps({k: s[k] for k in ("bench", "corner", "op")}))
    for d in s["devices"]:
        print(f"{d['key']:>4}: S_w={d['s_white']:.3e} A2/Hz K={d['k_flicker']:.3e} A2  NA={d['na']:.3e} NAMP={d['namp']:.3e}")
    for r in s["bands"]:
        print(f"{r['f_lo_hz']:9.3g}-{r['f_hi_hz']:9.3g} Hz  .noise {r['noise_v2_hz']:.3e}  tran {r['tran_v2_hz']:.3e}"
              f"  {r['ratio_db']:+.2f} dB (tol {r['tol_db']:.2f})")


if __name__ == "__main__":
    main()
