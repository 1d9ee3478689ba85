"""Lab 2 plots from the bench's wrdata/echo files: Re{Zin}(f) with the formula, margin vs tail current."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import yaml  # noqa: E402

try:  # the shared pure functions: installed package, else the repo's src/ (scripts run from a copy under CACE)
    from ubrio import measure_negres as mn
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[4] / "src"))
    from ubrio import measure_negres as mn  # noqa: E402

CORNER = re.compile(r"corners/(\w+)\.spice")


def _corner(folder: Path) -> str:
    for deck in folder.glob("*.spice"):
        if m := CORNER.search(deck.read_text(errors="replace")):
            return m.group(1)
    return folder.name


def make_plots(run_dir, out_dir) -> list[Path]:
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    made = []

    zin = sorted(p for p in run_dir.rglob("*_zin.txt") if "zin_5ghz" in p.parts)
    if zin:
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for k, path in enumerate(zin):
            d = np.loadtxt(path)
            corner = _corner(path.parent)
            line, = ax.plot(d[:, 0] / 1e9, d[:, 1], label=f"{corner}: simulated")
            ax.plot(d[:, 2] / 1e9, d[:, 3], "--", color=line.get_color(), label=f"{corner}: -gm/(w^2 C1eff C2eff)")
        ax.axvline(5.0, color="grey", lw=0.8)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("Re{Zin} at G (ohm)")
        ax.set_ylim(-250, 20)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
        ax.set_title("negres: Re{Zin}, nominal tail current")
        fig.tight_layout()
        made.append(out_dir / "negres_re_zin_vs_f.png")
        fig.savefig(made[-1], dpi=120)
        plt.close(fig)

    sweeps = sorted(p for p in run_dir.rglob("*_sweep.txt") if "startup_current" in p.parts)
    # lab 1's tank Rp, the condition the benches used (datasheet default)
    sheet = yaml.safe_load((Path(__file__).resolve().parents[1] / "negres.yaml").read_text())
    rp_tank = float(sheet["default_conditions"]["rp_tank"]["typical"])
    if sweeps:
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for path in sweeps:
            d = np.atleast_2d(np.loadtxt(path))
            order = np.argsort(d[:, 0])
            ib = d[order, 0]
            zin = d[order, 1] + 1j * d[order, 2]
            margin = np.array([mn.startup_margin(z.real, mn.tank_series_loss_ohm(rp_tank, z)) for z in zin])
            i_start = mn.crossing_current_a(ib, margin)
            ax.semilogx(ib * 1e3, margin, "o-", label=f"{_corner(path.parent)}: start-up lost below {i_start * 1e3:.3g} mA")
        ax.axhline(1.0, color="k", lw=0.8)
        ax.set_xlabel("tail current (mA)")
        ax.set_ylabel("margin = -Re{Yin(5 GHz)} Rp/2 (Rp: lab 1 tank)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        ax.set_title("negres: start-up margin vs tail current")
        fig.tight_layout()
        made.append(out_dir / "negres_margin_vs_ibias.png")
        fig.savefig(made[-1], dpi=120)
        plt.close(fig)
    if not made:
        raise FileNotFoundError(f"no lab-2 waveform files under {run_dir}")
    return made
