"""Power spectral density of sampled waveforms (one-sided, V^2/Hz)."""
from __future__ import annotations

import numpy as np
from scipy import signal

WINDOW = "hann"  # Welch segments, 50 % overlap (scipy default for hann), mean of periodograms


def welch_psd(x, fs_hz, nperseg=None, window=WINDOW):
    """One-sided PSD [unit^2/Hz] by Welch's method; returns (f_hz, psd).

    Mean removed per segment ('constant' detrend); density scaling, so a white sequence of
    variance s2 reads 2 s2 / fs. nperseg defaults to len(x)//8 (8 segments, ~15 averages).
    """
    x = np.asarray(x, dtype=float)
    if nperseg is None:
        nperseg = max(16, len(x) // 8)
    return signal.welch(x, fs=fs_hz, window=window, nperseg=nperseg, detrend="constant",
                        return_onesided=True, scaling="density")


def resample_uniform(t_s, v, dt_s):
    """Linear interpolation of a simulator waveform (uneven steps) onto a uniform grid."""
    t = np.asarray(t_s, dtype=float)
    grid = np.arange(t[0], t[-1], dt_s)
    return grid, np.interp(grid, t, np.asarray(v, dtype=float))


def band_mean(f_hz, psd, f_lo_hz, f_hi_hz):
    """Mean PSD over [f_lo, f_hi] (for comparing a Welch estimate with a .noise curve)."""
    f = np.asarray(f_hz)
    sel = (f >= f_lo_hz) & (f <= f_hi_hz)
    if not np.any(sel):
        raise ValueError(f"no PSD bins in {f_lo_hz:g}..{f_hi_hz:g} Hz")
    return float(np.mean(np.asarray(psd)[sel]))


def fit_white_flicker(f_hz, s, f_lo_hz=None, f_hi_hz=None):
    """Fit s(f) = s_white + k_flicker / f (least squares on relative error); returns (s_white, k_flicker).

    Used to turn a .noise spectrum (per device, referred to a current) into trnoise parameters.
    """
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s, dtype=float)
    sel = np.ones_like(f, dtype=bool)
    if f_lo_hz is not None:
        sel &= f >= f_lo_hz
    if f_hi_hz is not None:
        sel &= f <= f_hi_hz
    f, s = f[sel], s[sel]
    a = np.column_stack([np.ones_like(f), 1.0 / f]) / s[:, None]
    coef, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    return float(max(coef[0], 0.0)), float(max(coef[1], 0.0))


# ngspice trnoise(NA NT NALPHA NAMP) one-sided PSDs, measured here (ngspice-45, 20 us run into 1 ohm,
# tests/test_psd.py::test_trnoise_calibration re-measures them):
#   white : 2 NA^2 NT (flat up to 1/(2 NT));   1/f (NALPHA=1): NAMP^2 / (pi f), independent of NT.
def trnoise_params(s_white, k_flicker, nt_s):
    """(NA, NAMP) of a trnoise source with one-sided PSD s_white + k_flicker/f."""
    return float(np.sqrt(s_white / (2.0 * nt_s))), float(np.sqrt(np.pi * k_flicker))
