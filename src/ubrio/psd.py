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
