"""Lab 3 plots from the benches' files under build/ref/lab3_vco (data lines, wrdata waveforms), limits drawn."""
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNER = re.compile(r"corners/(\w+)\.spice")
VTUNE = re.compile(r"^Vvt \S+ \S+ dc (\S+)", re.M)
COLOURS = {"typ": "tab:blue", "ff": "tab:red", "ss": "tab:green", "mc": "tab:purple"}


def _deck(folder: Path) -> str:
    decks = sorted(folder.glob("*.spice"))
    return decks[0].read_text(errors="replace") if decks else ""


def _corner(folder: Path) -> str:
    m = CORNER.search(_deck(folder))
    return m.group(1) if m else folder.name


def _vtune(folder: Path) -> str:
    m = VTUNE.search(_deck(folder))
    return m.group(1) if m else "?"


def _data_rows(bench_dir: Path) -> list[tuple[Path, list[float]]]:
    rows = []
    for path in sorted(bench_dir.glob("*/*.data"), key=lambda p: int(p.parent.name) if p.parent.name.isdigit() else 0):
        try:
            rows.append((path.parent, [float(x) for x in path.read_text().split()]))
        except ValueError:
            continue
    return rows


def _save(fig, path: Path, made: list) -> None:
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    made.append(path)


def _tuning(root: Path, out: Path, made: list) -> None:
    files = sorted(root.glob("tuning/*/*_fvt.txt"))
    if not files:
        return
    fig, (ax, axk) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for path in files:
        d = np.atleast_2d(np.loadtxt(path, skiprows=1))
        c = _corner(path.parent)
        vt, f = d[:, 0], d[:, 1]
        ax.plot(vt, f / 1e9, "o-", color=COLOURS.get(c), label=f"{c}: {f.min() / 1e9:.3f}-{f.max() / 1e9:.3f} GHz")
        axk.step(0.5 * (vt[1:] + vt[:-1]), np.abs(np.diff(f) / np.diff(vt)) / 1e9, where="mid", color=COLOURS.get(c), label=c)
    ax.axhline(5.0, color="k", lw=1, ls="--", label="5.0 GHz must lie inside the band")
    ax.set_ylabel("f (GHz)")
    ax.set_title("lab3 tuning curves (corners)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    axk.axhline(3.0, color="k", lw=1, ls="--", label="limit 3 GHz/V")
    axk.set_ylabel("Kvco (GHz/V)")
    axk.set_xlabel("Vtune (V)")
    axk.set_ylim(0, 3.3)
    axk.grid(True, alpha=0.3)
    axk.legend(fontsize=8)
    _save(fig, out / "lab3_tuning.png", made)


def _envelope(t: np.ndarray, v: np.ndarray, window_s: float = 0.5e-9) -> tuple[np.ndarray, np.ndarray]:
    edges = np.arange(t[0], t[-1], window_s)
    idx = np.searchsorted(t, edges)
    amp = [np.ptp(v[a:b]) / 2 if b > a else np.nan for a, b in zip(idx[:-1], idx[1:])]
    return edges[:-1] + window_s / 2, np.array(amp)


def _startup(root: Path, out: Path, made: list) -> None:
    files = sorted(root.glob("startup/*/*_wave.txt"))
    if not files:
        return
    fig, ax = plt.subplots(figsize=(7, 4.2))
    styles = {"0": "-", "0.6": "--", "1.2": ":"}
    for path in files:
        d = np.loadtxt(path)
        c, vt = _corner(path.parent), _vtune(path.parent)
        t, a = _envelope(d[:, 0], d[:, 1])
        ax.semilogy(t * 1e9, a, styles.get(vt, "-"), color=COLOURS.get(c), label=f"{c}, Vtune {vt}")
    ax.axvline(1.0, color="grey", lw=0.8)
    ax.axvline(21.0, color="k", lw=1, ls="--", label="kick + 20 ns limit")
    ax.set_xlabel("time (ns)  (kick at 1 ns)")
    ax.set_ylabel("differential amplitude (V)")
    ax.set_title("lab3 start-up envelope (half p-p of OUTP-OUTN per 0.5 ns)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    _save(fig, out / "lab3_startup.png", made)


def _spectra(root: Path, out: Path, made: list) -> None:
    files = sorted(root.glob("h2/*/*_spec.txt"))
    if not files:
        return
    fig, axes = plt.subplots(1, len(files), figsize=(3.3 * len(files), 3.8), sharey=True, squeeze=False)
    for ax, path in zip(axes[0], files):
        d = np.loadtxt(path)
        # wrdata pairs: freq, |diff|, freq, |se|; bins 20k are the harmonics (20 periods in the record)
        k = np.arange(1, 6)
        diff = 20 * np.log10(np.maximum(d[20 * k, 1], 1e-30) / d[20, 1])
        se = 20 * np.log10(np.maximum(d[20 * k, 3], 1e-30) / d[20, 3])
        ax.bar(k - 0.18, se, 0.35, bottom=0, label="OUTP (single-ended)", color="tab:orange")
        ax.bar(k + 0.18, diff, 0.35, bottom=0, label="OUTP-OUTN", color="tab:blue")
        ax.axhline(-30, color="k", ls="--", lw=1, label="H2 diff limit -30 dBc")
        ax.set_xticks(k)
        ax.set_xlabel("harmonic")
        ax.set_title(f"{_corner(path.parent)}, Vtune {_vtune(path.parent)}", fontsize=9)
        ax.grid(True, axis="y", alpha=0.3)
    axes[0][0].set_ylabel("dBc (bar = level below the fundamental)")
    axes[0][0].set_ylim(-110, 5)
    axes[0][0].legend(fontsize=7, loc="lower right")
    fig.suptitle("lab3 harmonics: single-ended vs differential (coherent FFT, 20 periods)", fontsize=10)
    _save(fig, out / "lab3_spectra.png", made)


def _mc(root: Path, out: Path, made: list) -> None:
    rows = [r for _, r in _data_rows(root / "mc") if len(r) >= 4]
    if not rows:
        return
    a = np.array([r[:4] for r in rows])
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.6))
    panels = [(a[:, 0], "H2 differential (dBc)", -30.0, "limit <= -30 dBc"),
              (a[:, 2] / 1e9, "f at Vtune 0.6 (GHz)", None, None),
              (a[:, 3], "differential swing (Vpp)", 0.4, "limit >= 0.4 Vpp")]
    for ax, (x, label, limit, text) in zip(axes, panels):
        ax.hist(x, bins=12, color="tab:purple", alpha=0.8)
        if limit is not None:
            ax.axvline(limit, color="k", ls="--", lw=1.2, label=text)
            ax.legend(fontsize=8)
        ax.set_xlabel(label)
        if limit is None:
            title = f"n={len(x)}  range {x.min():.4g}..{x.max():.4g}"
        else:
            title = f"n={len(x)}  worst {x.max() if limit < 0 else x.min():.3g}"
        ax.set_title(title, fontsize=9)
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("seeds")
    fig.suptitle("lab3 Monte Carlo (mismatch, typ)", fontsize=10)
    _save(fig, out / "lab3_mc.png", made)


def _oxide(root: Path, out: Path, made: list) -> None:
    rows = [(f, r) for f, r in _data_rows(root / "swing") if len(r) >= 5]
    if not rows:
        return
    fig, ax = plt.subplots(figsize=(7, 3.8))
    labels = [f"{_corner(f)}\nVt {_vtune(f)}" for f, _ in rows]
    ax.bar(range(len(rows)), [r[4] for _, r in rows], color=[COLOURS.get(_corner(f)) for f, _ in rows])
    ax.axhline(1.65, color="k", ls="--", lw=1.2, label="limit 1.65 V (kit process spec, 1.2 V NMOS VGS)")
    ax.set_xticks(range(len(rows)))
    ax.set_xticklabels(labels, fontsize=8)
    ax.set_ylabel("peak |V| across a thin oxide (V)")
    ax.set_ylim(0, 2.0)
    ax.set_title("lab3 reliability: worst oxide voltage while oscillating (varactors, core, tails)")
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=8)
    _save(fig, out / "lab3_peak_oxide.png", made)


def make_plots(run_dir, out_dir) -> list[Path]:
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    root = run_dir / "vco" if (run_dir / "vco").is_dir() else run_dir
    made: list[Path] = []
    for plot in (_tuning, _startup, _spectra, _mc, _oxide):
        plot(root, out_dir, made)
    if not made:
        raise FileNotFoundError(f"no lab-3 bench files under {run_dir}")
    return made
