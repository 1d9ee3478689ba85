"""Lab 1 plots from a finished run folder: |Z|(f) family over Vtune, Q/QL/QC vs Vtune, f_res vs Vtune.

make_plots(run_dir, out_dir) is called by `ubrio ref lab1` with the datasheet run folder
(<run_dir>/tank/<parameter>/<N>/...). The bench's one-line .data files hold the figures; the
Q from -3 dB and phase slope is re-measured here from the wrdata |Z|, phase files with
ubrio.measure_tank (a cross-check of the ngspice measures, plotted as markers).
"""
from __future__ import annotations

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ubrio import measure_tank as mt  # noqa: E402

# column order of tank_tb-ac's .data line (the datasheet's variables for tank_q / q_budget)
AC_COLUMNS = ["f_res_hz", "rp_ohm", "q_bw", "q_phase", "q_agree_pct", "ql", "qvar", "qmim", "qcap", "q_pred",
              "q_pred_err_pct", "share_l_pct", "share_var_pct", "share_mim_pct", "limiter", "ctank_f", "ltank_h"]
CORNER_COLOURS = {"typ": "tab:blue", "ff": "tab:red", "ss": "tab:green"}


def _conditions(folder: Path) -> tuple[str, float | None]:
    """Corner and Vtune of one run, read back from its substituted deck."""
    deck = next(folder.glob("*.spice"), None)
    if deck is None:
        return "?", None
    text = deck.read_text(errors="replace")
    corner = re.search(r"corners/(\w+)\.spice", text)
    vt = re.search(r"^VT\s+\S+\s+\S+\s+dc\s+(\S+)", text, re.M | re.I)
    return (corner.group(1) if corner else "?"), (float(vt.group(1)) if vt else None)


def _ac_runs(run_dir: Path) -> list[dict]:
    runs = []
    for data in sorted(Path(run_dir).glob("**/tank_q/*/tank_tb-ac_*.data")):
        fields = data.read_text().split()
        if len(fields) < len(AC_COLUMNS):
            continue
        corner, vtune = _conditions(data.parent)
        row = dict(zip(AC_COLUMNS, map(float, fields)), corner=corner, vtune=vtune)
        zfile = next(data.parent.glob("*_z.txt"), None)
        if zfile is not None:
            z = np.loadtxt(zfile)
            row["f"], row["zmag"], row["phase"] = z[:, 0], z[:, 1], z[:, 3]
        runs.append(row)
    return runs


def _plot_z_family(runs: list[dict], out: Path) -> Path:
    corners = sorted({r["corner"] for r in runs})
    fig, axes = plt.subplots(2, len(corners), figsize=(4 * len(corners), 5.5), squeeze=False, sharex=True)
    for j, corner in enumerate(corners):
        mine = sorted((r for r in runs if r["corner"] == corner and "f" in r), key=lambda r: r["vtune"])
        cmap = plt.get_cmap("viridis", max(len(mine), 2))
        for i, r in enumerate(mine):
            axes[0, j].plot(r["f"] / 1e9, r["zmag"], color=cmap(i), label=f"{r['vtune']:.1f} V")
            axes[1, j].plot(r["f"] / 1e9, np.degrees(r["phase"]), color=cmap(i))
        axes[0, j].set_title(f"tank |Z_diff|, corner {corner}")
        axes[0, j].set_ylabel("|Z| (ohm)")
        axes[1, j].set_ylabel("phase (deg)")
        axes[1, j].set_xlabel("f (GHz)")
        axes[0, j].legend(title="Vtune", fontsize=7)
        for ax in axes[:, j]:
            ax.grid(alpha=0.3)
    fig.tight_layout()
    path = out / "lab1_z_family.png"
    fig.savefig(path, dpi=80)  # committed: keep it under 200 kB
    plt.close(fig)
    return path


def _plot_q(runs: list[dict], out: Path) -> Path:
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    for corner in sorted({r["corner"] for r in runs}):
        mine = sorted((r for r in runs if r["corner"] == corner), key=lambda r: r["vtune"])
        v = [r["vtune"] for r in mine]
        col = CORNER_COLOURS.get(corner, "k")
        axes[0].plot(v, [r["q_bw"] for r in mine], "-", color=col, label=f"{corner} Q (-3 dB)")
        axes[0].plot(v, [r["q_pred"] for r in mine], ":", color=col, label=f"{corner} Q pred 1/QL+1/QC")
        axes[0].plot(v, [r["ql"] for r in mine], "--", color=col, label=f"{corner} QL")
        axes[0].plot(v, [r["qvar"] for r in mine], "-.", color=col, label=f"{corner} Qvaractor")
        # cross-check: Q re-measured in Python from the wrdata files
        xs = [(r["vtune"], mt.q_from_phase_slope(r["f"], r["phase"], r["f_res_hz"])) for r in mine if "f" in r]
        if xs:
            axes[0].plot(*zip(*xs), "o", color=col, mfc="none", label=f"{corner} Q phase slope (python)")
        axes[1].plot(v, [r["f_res_hz"] / 1e9 for r in mine], "o-", color=col, label=corner)
    axes[0].axhline(10.1, color="k", lw=0.8, ls="--")
    axes[0].set_xlabel("Vtune (V)")
    axes[0].set_ylabel("Q")
    axes[0].set_title("tank Q and element Q at f_res (limit: tank Q >= 10.1)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].axhline(5.0, color="k", lw=0.8, ls="--")
    axes[1].set_xlabel("Vtune (V)")
    axes[1].set_ylabel("f_res (GHz)")
    axes[1].set_title("tank resonance (5.0 GHz must lie inside at every corner)")
    axes[1].legend()
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    path = out / "lab1_q_vs_vtune.png"
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def _plot_tuning(run_dir: Path, out: Path) -> Path | None:
    files = sorted(Path(run_dir).glob("**/tuning/*/tank_tb-tune_*_fres.txt"))
    if not files:
        return None
    fig, ax = plt.subplots(figsize=(6, 4))
    for f in files:
        corner, _ = _conditions(f.parent)
        d = np.loadtxt(f, skiprows=1, ndmin=2)
        col = CORNER_COLOURS.get(corner, "k")
        ax.plot(d[:, 0], d[:, 1] / 1e9, ".-", color=col, label=f"{corner}: at the VCO amplitude (judged)")
        ss = f.with_name(f.name.replace("_fres.txt", "_fres_ss.txt"))
        if ss.is_file():
            e = np.loadtxt(ss, skiprows=1, ndmin=2)
            ax.plot(e[:, 0], e[:, 1] / 1e9, ":", color=col, label=f"{corner}: small signal (report)")
    ax.axhline(5.0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("Vtune (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("tank frequency: large signal 0.1 V, small signal 50 mV steps")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path = out / "lab1_fres_vs_vtune.png"
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def make_plots(run_dir, out_dir) -> list[Path]:
    run_dir, out = Path(run_dir), Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    runs = _ac_runs(run_dir)
    if not runs:
        raise FileNotFoundError(f"no tank_q results under {run_dir}")
    paths = [_plot_z_family(runs, out), _plot_q(runs, out)]
    tuning = _plot_tuning(run_dir, out)
    return paths + ([tuning] if tuning else [])
