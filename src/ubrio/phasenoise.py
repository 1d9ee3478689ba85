"""Phase noise, loop jitter and oscillator figure of merit (pure functions, SI units).

Conventions (stated once, used everywhere here):
- L(df) [dBc/Hz] is the single-sideband phase noise: one-sided output PSD at offset df normalised
  to the carrier power V0^2/2 (winkler_ihp_sige_lna_low_jitter_osc.txt lines 103-107).
- S = 10^(L/10) [1/Hz] is L in linear units; in the 1/f^2 region S(f) = h / f^2 with
  h = 10^(L(df)/10) * df^2 [Hz], the same h whatever df it is read at.
- The one-sided phase PSD is S_phi(f) = 2 S(f) [rad^2/Hz] (small-angle limit), so the absolute
  timing jitter behind a loop high-pass |H(f)|^2 is
      sigma_t^2 = 1/(2 pi f0)^2 * integral_0^inf 2 S(f) |H(f)|^2 df.
  With 1/f^2 noise this gives exactly the closed forms of eq. (9) and eq. (11) in
  winkler_ihp_sige_lna_low_jitter_osc.txt (lines 119 and 129; loop model eq. (10), line 125).
- A free-running oscillator with 1/f^2 noise accumulates jitter as sigma_t^2(tau) = h tau / f0^2.
"""
from __future__ import annotations

from typing import Callable

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K


def db_to_lin(l_dbc_hz):
    return 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0)


def leeson_dbc_hz(f_offset_hz, f0_hz, q_loaded, p_sig_w, noise_factor, t_kelvin=300.0,
                  f_corner_hz=0.0):
    """Leeson's model: L = 10 log10[ 2FkT/Ps (1 + (f0/(2 Q df))^2) (1 + fc/df) ].

    p_sig_w is the carrier power in the tank loss (swing_amplitude^2 / (2 Rp)).
    f_corner_hz is the 1/f^3 corner of the phase noise (0: none).
    """
    df = np.asarray(f_offset_hz, dtype=float)
    floor = 2.0 * noise_factor * K_BOLTZMANN * t_kelvin / p_sig_w
    shape = (1.0 + (f0_hz / (2.0 * q_loaded * df)) ** 2) * (1.0 + f_corner_hz / df)
    return 10.0 * np.log10(floor * shape)


def h_from_l(df_hz, l_dbc_hz):
    """1/f^2 coefficient h = S(df) df^2 [Hz] of the linear SSB phase noise."""
    return float(db_to_lin(l_dbc_hz)) * df_hz ** 2


def l_from_h(h_hz, df_hz):
    """L [dBc/Hz] at offset df of a 1/f^2 spectrum with coefficient h."""
    return 10.0 * np.log10(h_hz / np.asarray(df_hz, dtype=float) ** 2)


def jitter_first_order_s(df_hz, f0_hz, l_dbc_hz, f_loop_hz):
    """rms absolute jitter behind a first-order loop, eq. (9) of winkler..._osc.txt line 119."""
    s = db_to_lin(l_dbc_hz)
    return float(df_hz / f0_hz * np.sqrt(s / (4.0 * np.pi * f_loop_hz)))


def jitter_second_order_s(df_hz, f0_hz, l_dbc_hz, zeta, f_n_hz):
    """rms absolute jitter behind a type-2 second-order loop, eq. (11), winkler..._osc.txt line 129."""
    s = db_to_lin(l_dbc_hz)
    return float(df_hz / f0_hz * np.sqrt(s / (8.0 * np.pi * zeta * f_n_hz)))


def highpass_first_order(f_loop_hz) -> Callable[[np.ndarray], np.ndarray]:
    """|H|^2 of the VCO phase seen at the output of a first-order loop: f^2/(f^2+fL^2)."""
    return lambda f: f ** 2 / (f ** 2 + f_loop_hz ** 2)


def highpass_second_order(zeta, f_n_hz) -> Callable[[np.ndarray], np.ndarray]:
    """|s^2/(s^2 + 2 zeta wn s + wn^2)|^2 with s = j 2 pi f (eq. (10), winkler..._osc.txt line 125)."""
    def h2(f):
        return f ** 4 / ((f_n_hz ** 2 - f ** 2) ** 2 + (2.0 * zeta * f_n_hz * f) ** 2)
    return h2


def jitter_integrated_s(offsets_hz, l_dbc_hz, f0_hz, highpass=None):
    """rms jitter from a sampled L(f): sigma^2 = (1/(2 pi f0))^2 * int 2 S(f) |H(f)|^2 df.

    The integral runs over the given offsets only (trapezoid in ln f, exact for the
    power-law segments that a log grid resolves); the caller chooses a band wide enough
    that the tails are negligible. highpass is a callable |H(f)|^2 (None: free-running).
    """
    f = np.asarray(offsets_hz, dtype=float)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("offsets must be positive and increasing")
    s = db_to_lin(l_dbc_hz)
    h2 = np.ones_like(f) if highpass is None else highpass(f)
    integrand = 2.0 * s * h2 * f  # d f = f d(ln f)
    var_phi = np.trapezoid(integrand, np.log(f))
    return float(np.sqrt(var_phi) / (2.0 * np.pi * f0_hz))


def fom_db(l_dbc_hz, f0_hz, df_hz, p_dc_w):
    """Oscillator FoM = L - 20 log10(f0/df) + 10 log10(P_dc/1 mW) [dB]; more negative is better."""
    return float(l_dbc_hz - 20.0 * np.log10(f0_hz / df_hz) + 10.0 * np.log10(p_dc_w / 1e-3))


def signal_power_w(v_amp_v, r_p_ohm):
    """Carrier power dissipated in the tank loss: amplitude^2 / (2 Rp) (amplitude = peak, differential)."""
    return v_amp_v ** 2 / (2.0 * r_p_ohm)


def noise_factor(v2_total, v2_tank):
    """Leeson's F: total tank-node noise over the part due to the tank loss alone (same units)."""
    if v2_tank <= 0:
        raise ValueError("tank-loss noise must be positive")
    return float(v2_total / v2_tank)


def h_from_accumulated_jitter(tau_s, sigma_t_s, f0_hz):
    """Fit sigma_t^2 = c tau (free-running, 1/f^2 noise) and return h = c f0^2 [Hz].

    Least squares through the origin; returns (h, c).
    """
    tau = np.asarray(tau_s, dtype=float)
    var = np.asarray(sigma_t_s, dtype=float) ** 2
    c = float(np.sum(tau * var) / np.sum(tau * tau))
    return c * f0_hz ** 2, c


def accumulated_jitter_s(t_cross_s, n_periods):
    """rms of (t[k+N] - t[k] - N T) over all k, for each N (overlapping windows).

    t_cross_s are the times of same-direction zero crossings of a free-running oscillator;
    T is the mean period. Returns (tau_s, sigma_s) arrays.
    """
    t = np.asarray(t_cross_s, dtype=float)
    period = (t[-1] - t[0]) / (len(t) - 1)
    taus, sig = [], []
    for n in n_periods:
        d = t[n:] - t[:-n]
        if len(d) < 4:
            raise ValueError(f"too few crossings ({len(t)}) for N={n}")
        taus.append(n * period)
        sig.append(np.sqrt(np.mean((d - n * period) ** 2)))
    return np.array(taus), np.array(sig)


def rising_crossings_s(t_s, v):
    """Times of the minus-to-plus zero crossings of v(t), linearly interpolated."""
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])
