"""Lab 1: pure measurements on a tank's differential impedance Z(f) (SI units, numpy arrays).

The benches measure the same figures in ngspice; these functions re-measure them from the
bench's wrdata files (plots, cross-checks) and are tested on RLC tanks with known answers.
"""
from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

import numpy as np


def _crossing(x: np.ndarray, y: np.ndarray, level: float, index: int) -> float:
    """x where y crosses `level` between samples index and index+1 (linear interpolation)."""
    y0, y1 = y[index] - level, y[index + 1] - level
    return float(x[index] + (x[index + 1] - x[index]) * y0 / (y0 - y1))


def f_resonance_hz(f_hz: Sequence[float], z_ohm: Sequence[complex]) -> float:
    """Resonance: the phase of Z falls through zero (inductive below, capacitive above).

    Of several falling crossings (self-resonances) the one with the largest |Z| is taken.
    """
    f = np.asarray(f_hz, float)
    z = np.asarray(z_ohm, complex)
    phase = np.angle(z)
    idx = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if idx.size == 0:
        raise ValueError("no resonance in the sweep: the phase of Z never falls through zero")
    best = idx[np.argmax(np.abs(z)[idx])]
    return _crossing(f, phase, 0.0, best)


def rp_ohm(z_ohm: Sequence[complex]) -> float:
    """Peak |Z|: the tank's parallel loss resistance Rp."""
    return float(np.max(np.abs(np.asarray(z_ohm, complex))))


def q_from_bandwidth(f_hz: Sequence[float], z_mag_ohm: Sequence[float], f0_hz: float | None = None) -> float:
    """Q = f0 / (f_hi - f_lo), f_lo/f_hi where |Z| is 3 dB below its peak on either side of it.

    f0 defaults to the frequency of the |Z| peak.
    """
    f = np.asarray(f_hz, float)
    m = np.asarray(z_mag_ohm, float)
    k = int(np.argmax(m))
    level = m[k] / math.sqrt(2.0)
    below = np.flatnonzero(m[:k] < level)
    above = np.flatnonzero(m[k:] < level)
    if below.size == 0 or above.size == 0:
        raise ValueError("the -3 dB points are not both inside the sweep: widen it")
    i_lo = below[-1]
    i_hi = k + above[0] - 1
    f_lo = _crossing(f, m, level, i_lo)
    f_hi = _crossing(f, m, level, i_hi)
    return float((f0_hz if f0_hz is not None else f[k]) / (f_hi - f_lo))


def q_from_phase_slope(f_hz: Sequence[float], phase_rad: Sequence[float], f0_hz: float) -> float:
    """Q = (f0/2) |dphi/df| at f0 (exact for a parallel RLC: phi = -atan(2Q (f-f0)/f0) near f0)."""
    f = np.asarray(f_hz, float)
    phi = np.unwrap(np.asarray(phase_rad, float))
    slope = np.gradient(phi, f)
    return float(0.5 * f0_hz * abs(np.interp(f0_hz, f, slope)))


def element_q(y_siemens: complex) -> float:
    """Q of one element from its admittance at one frequency: |Im Y| / Re Y."""
    y = complex(y_siemens)
    if y.real <= 0:
        raise ValueError(f"element admittance has no loss (Re Y = {y.real:g} S): Q undefined")
    return abs(y.imag) / y.real


def q_parallel(*q: float) -> float:
    """Tank Q from its elements' Qs at resonance: 1/Q = sum 1/Q_i (losses add in parallel)."""
    if not q or any(v <= 0 for v in q):
        raise ValueError(f"element Qs must be positive: {q}")
    return 1.0 / sum(1.0 / v for v in q)


def loss_shares(g_by_element: Mapping[str, float]) -> dict[str, float]:
    """Each element's fraction of the tank's total loss conductance at resonance."""
    total = sum(g_by_element.values())
    if total <= 0:
        raise ValueError("total loss conductance must be positive")
    return {name: g / total for name, g in g_by_element.items()}


def limiting_element(q_by_element: Mapping[str, float]) -> str:
    """The element that limits the tank Q: the lowest Q, each referred to the whole tank's
    susceptance (for the inductor and the whole capacitive branch this is the element's own Q)."""
    if not q_by_element:
        raise ValueError("no elements given")
    return min(q_by_element, key=q_by_element.get)


def agree_pct(a: float, b: float) -> float:
    """Relative difference of two estimates, in % of their mean."""
    return 200.0 * abs(a - b) / (a + b)


def tuning_range_pct(f_res_hz: Sequence[float]) -> float:
    """(fmax - fmin) / ((fmax + fmin)/2), in %."""
    f = np.asarray(f_res_hz, float)
    return float(200.0 * (f.max() - f.min()) / (f.max() + f.min()))


def peak_slope_hz_per_v(vtune_v: Sequence[float], f_res_hz: Sequence[float]) -> float:
    """Largest |df/dVtune| between neighbouring tuning steps."""
    v = np.asarray(vtune_v, float)
    f = np.asarray(f_res_hz, float)
    return float(np.max(np.abs(np.diff(f) / np.diff(v))))
