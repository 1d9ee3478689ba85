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


def noise_samples(rng: np.random.Generator, s_white, k_flicker, dt_s, n, f_max_hz=None):
    """n samples at spacing dt_s whose LINEAR interpolation (a PWL source) has the one-sided PSD
    s_white + k_flicker/f from 1/(n dt) up to f_max_hz (default 0.8/(2 dt)), nothing below or above.

    Built in the frequency domain (circular, length n): each rfft bin gets a complex Gaussian of
    variance n P(f)/(2 dt) with P = S(f)/sinc^4(f dt), the pre-emphasis that undoes the power droop of
    linear interpolation between samples (the triangle's transform is dt sinc^2(f dt), squared in the PSD:
    -1.2 dB at 0.2/dt, -5.0 dB at 0.4/dt; images start at 1/dt - f_max). The caller owns
    the generator, so a seed fixes the waveform (ngspice-45 trnoise does not repeat for a given seed).
    """
    n = int(n)
    if n < 4 or n % 2:
        raise ValueError("n must be even and >= 4")
    f_max = 0.8 / (2 * dt_s) if f_max_hz is None else f_max_hz
    if f_max > 0.5 / dt_s:
        raise ValueError(f"f_max {f_max:g} Hz above the sample Nyquist {0.5 / dt_s:g} Hz")
    f = np.fft.rfftfreq(n, dt_s)
    p = np.zeros_like(f)
    sel = (f > 0) & (f <= f_max)
    p[sel] = (s_white + k_flicker / f[sel]) / np.sinc(f[sel] * dt_s) ** 4
    spec = (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) * np.sqrt(n * p / (4 * dt_s))
    spec[-1] = spec[-1].real * np.sqrt(2)  # Nyquist bin is real (zero anyway while f_max < Nyquist)
    return np.fft.irfft(spec, n)
