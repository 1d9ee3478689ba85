"""Lab 2: negative resistance of the common-gate Colpitts half circuit (pure functions, SI units)."""
from __future__ import annotations

import math
from typing import Sequence


def re_zin_theory_ohm(gm_s: float, f_hz: float, c1_f: float, c2_f: float) -> float:
    """Textbook Colpitts port resistance -gm/(w^2 C1 C2): source node loaded by C2 alone."""
    w = 2.0 * math.pi * f_hz
    return -gm_s / (w * w * c1_f * c2_f)


def zin_loaded_ohm(gm_s: float, f_hz: float, c1_f: float, c2_f: float, g2_s: float = 0.0) -> complex:
    """Port impedance Z1 + Z2 + gm Z1 Z2 with a conductance g2_s beside C2 (gmb, gds, a grounded
    degeneration): shows why the textbook figure is an upper bound on |Re{Zin}|."""
    w = 2.0 * math.pi * f_hz
    z1 = 1.0 / (1j * w * c1_f)
    z2 = 1.0 / (g2_s + 1j * w * c2_f)
    return z1 + z2 + gm_s * z1 * z2


def startup_margin(re_zin_ohm: float, r_series_ohm: float) -> float:
    """-Re{Zin}/R_series: > 1 starts; <= 0 when the port is not negative at all."""
    if r_series_ohm <= 0:
        raise ValueError(f"series tank loss must be positive, got {r_series_ohm} ohm")
    return -re_zin_ohm / r_series_ohm


def tank_series_loss_ohm(rp_diff_ohm: float, zin_ohm: complex) -> float:
    """The tank's loss as a series resistance at the half circuit's port.

    The differential tank of parallel resistance rp_diff_ohm loads each half (to its AC-ground centre) with
    G = 2/rp_diff_ohm in parallel with the port; in series with the port impedance Zin that conductance reads
    R = G |Zin|^2, so -Re{Zin}/R = -Re{1/Zin}/G exactly: the loop gain of the parallel picture.
    """
    if rp_diff_ohm <= 0:
        raise ValueError(f"tank Rp must be positive, got {rp_diff_ohm} ohm")
    return 2.0 / rp_diff_ohm * abs(complex(zin_ohm)) ** 2


def series_loss_from_q_ohm(l_h: float, q: float, f_hz: float) -> float:
    """Series loss of a tank of inductance l_h and quality q at f_hz: wL/Q."""
    return 2.0 * math.pi * f_hz * l_h / q


def crossing_current_a(ibias_a: Sequence[float], margin: Sequence[float], level: float = 1.0) -> float:
    """Lowest bias current where the margin rises through `level` (linear interpolation between
    sweep points). NaN when it never crosses inside the sweep (always above or always below)."""
    pts = sorted(zip(ibias_a, margin))
    for (i0, m0), (i1, m1) in zip(pts, pts[1:]):
        if m0 < level <= m1:
            return i0 + (level - m0) * (i1 - i0) / (m1 - m0)
    return float("nan")
