"""Lab 4 plots: make_plots(run_dir, out_dir).

run_dir holds what the lab-4 runs leave behind (any subset):
- spectra.npz + summary.json (trnoise_sizing.py): .noise vs transient (trnoise, Welch) PSD overlay;
- leeson.json of each corner (vco_noise_post.py) and trnoise.json (vco_trnoise_post.py: pn_f_hz /
  pn_l_dbc_hz, the transient's phase PSD, l_tran_dbc_hz and bias_fm): phase-noise curves with the Leeson lines
  and the -102 dBc/Hz limit; rms jitter vs loop bandwidth at typ (eq. (9) and (11) of
  winkler_ihp_sige_lna_low_jitter_osc.txt, lines 119 and 129, and the numeric integral).
Returns the list of files written.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
from ubrio import phasenoise as pn  # noqa: E402


def _psd_overlay(run_dir: Path, out_dir: Path) -> Path | None:
    npz = run_dir / "spectra.npz"
    if not npz.exists():
        return None
    z = np.load(npz)
    summary = json.loads((run_dir / "summary.json").read_text())
    fig, ax = plt.subplots(figsize=(7, 4.5))
    sel = z["f_tran"] > 0
    ax.loglog(z["f_tran"][sel], z["s_tran"][sel], color="0.6", lw=0.6, label="transient + trnoise (Welch, hann)")
    ax.loglog(z["f_noise"], z["s_noise"], "k", lw=1.6, label=".noise at the bias point")
    for r in summary["bands"]:
        ax.hlines(r["tran_v2_hz"], r["f_lo_hz"], r["f_hi_hz"], colors="C3", lw=2.5)
    ax.plot([], [], "C3", lw=2.5, label="band means of the transient")
    ax.set_xlim(1e5, z["f_tran"].max())
    ax.set_xlabel("frequency [Hz]")
    ax.set_ylabel("output noise PSD [V$^2$/Hz]")
    ax.set_title(f"{summary['bench']} ({summary['corner']}): sized trnoise sources vs .noise")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    path = out_dir / f"psd_overlay_{summary['bench']}_{summary['corner']}.png"
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path


def _phase_noise(records: list[dict], tran: dict[str, dict], out_dir: Path) -> list[Path]:
    """records: leeson.json of each corner; tran: trnoise.json by corner (transient cross-check)."""
    if not records:
        return []
    f = np.logspace(4, 9, 200)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for i, d in enumerate(sorted(records, key=lambda r: str(r.get("corner")))):
        c = f"C{i}"
        corner = d.get("corner", "")
        l_leeson = pn.leeson_dbc_hz(f, d["f0_hz"], d["q_loaded"], d["p_sig_w"], d["noise_factor"],
                                    d.get("t_kelvin", 300.0))
        ax.semilogx(f, l_leeson, c, label=f"{corner} Leeson: Q {d['q_loaded']:.1f}, F {d['noise_factor']:.2f}, "
                                          f"P$_{{sig}}$ {d['p_sig_w']*1e3:.3g} mW")
        ax.plot([1e6], [d["l_1mhz_dbc_hz"]], c + "s")
        t = tran.get(corner)
        if t:
            ax.semilogx(t["pn_f_hz"], t["pn_l_dbc_hz"], c + ".", ms=3, alpha=0.6,
                        label=f"{corner} transient noise (phase PSD of crossings)")
            ax.plot([1e6], [t["l_tran_dbc_hz"]], c + "D", mfc="none", ms=8,
                    label=f"{corner} transient, white-FM part: {t['l_tran_dbc_hz']:.1f} dBc/Hz")
            if t.get("bias_fm"):
                lb = t["bias_fm"]["l_bias_fm_dbc_hz"]
                ax.plot([1e6], [lb], c + "^", ms=8, label=f"{corner} varactor-bias FM (not in Leeson): {lb:.1f} dBc/Hz")
            if t.get("l_total_dbc_hz") is not None:
                ax.plot([1e6], [t["l_total_dbc_hz"]], c + "*", ms=10,
                        label=f"{corner} Leeson + bias FM (judged): {t['l_total_dbc_hz']:.1f} dBc/Hz")
    ax.axhline(-102, color="k", ls="--", label="limit -102 dBc/Hz at 1 MHz")
    ax.set_xlabel("offset [Hz]")
    ax.set_ylabel("L [dBc/Hz]")
    ax.set_ylim(-170, -40)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6.5)
    p1 = out_dir / "phase_noise_leeson.png"
    fig.tight_layout()
    fig.savefig(p1, dpi=110)
    plt.close(fig)

    d = next((r for r in records if r.get("corner") == "typ"), records[0])
    fl = np.logspace(5, 8, 40)
    l1 = d["l_1mhz_dbc_hz"]
    j1 = [pn.jitter_first_order_s(1e6, d["f0_hz"], l1, x) for x in fl]
    j2 = [pn.jitter_second_order_s(1e6, d["f0_hz"], l1, 0.707, x) for x in fl]
    grid = np.logspace(0, 11, 2201)
    jn = [pn.jitter_integrated_s(grid, pn.l_from_h(pn.h_from_l(1e6, l1), grid), d["f0_hz"],
                                 pn.highpass_first_order(x)) for x in fl[::6]]
    fig, ax = plt.subplots(figsize=(7, 4.5))
    ax.loglog(fl, np.array(j1) * 1e15, "k", label="1st-order loop, eq. (9)")
    ax.loglog(fl, np.array(j2) * 1e15, "C0", label="type-2 loop, zeta 0.707, f$_n$ = x, eq. (11)")
    ax.loglog(fl[::6], np.array(jn) * 1e15, "C3o", label="numeric integral, 1st order")
    ax.axvline(5e6, color="0.5", ls=":", label="stated loop: f$_L$ = f$_n$ = 5 MHz")
    ax.set_xlabel("loop bandwidth f$_L$ (or f$_n$) [Hz]")
    ax.set_ylabel("rms absolute jitter [fs]")
    ax.set_title(f"VCO ({d.get('corner', '')}) in a loop: L(1 MHz) = {l1:.1f} dBc/Hz, f0 = {d['f0_hz']/1e9:.3g} GHz")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    p2 = out_dir / "jitter_vs_loop_bw.png"
    fig.tight_layout()
    fig.savefig(p2, dpi=110)
    plt.close(fig)
    return [p1, p2]


def make_plots(run_dir, out_dir) -> list[Path]:
    """Every spectra.npz (PSD overlay), leeson.json and trnoise.json under run_dir; the static trnoise
    check of trnoise_sizing.py (build/lab4/trnoise_*) is looked up too when run_dir holds none."""
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    npz = sorted(run_dir.rglob("spectra.npz"))
    if not npz:
        try:
            from ubrio import env
            npz = sorted((env.build_dir() / "lab4").glob("trnoise_*/spectra.npz"))
        except Exception:
            npz = []
    for path in npz:
        p = _psd_overlay(path.parent, out_dir)
        if p:
            written.append(p)
    records = [json.loads(p.read_text()) for p in sorted(run_dir.rglob("leeson.json"))
               if p.parts[-3] == "phase_noise"]
    tran = {}
    for p in sorted(run_dir.rglob("trnoise.json")):
        t = json.loads(p.read_text())
        tran[t.get("corner")] = t
    written += _phase_noise(records, tran, out_dir)
    return written


if __name__ == "__main__":
    for p in make_plots(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sys.argv[1]):
        print(p)
