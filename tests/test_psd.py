"""ubrio.psd on white noise of known level."""
import numpy as np
import pytest

from ubrio import psd


def test_white_noise_level():
    rng = np.random.default_rng(7)
    fs, s2 = 1e9, 4e-6  # variance 4e-6 V^2 -> one-sided 2 s2/fs = 8e-15 V^2/Hz
    f, p = psd.welch_psd(rng.normal(0, np.sqrt(s2), 2 ** 18), fs)
    level = psd.band_mean(f, p, 0.01 * fs, 0.49 * fs)
    assert level == pytest.approx(2 * s2 / fs, rel=0.02)
    # integral of the one-sided PSD returns the variance (Parseval)
    assert np.trapezoid(p, f) == pytest.approx(s2, rel=0.02)


def test_resample_uniform():
    t = np.array([0.0, 1.0, 3.0])
    g, v = psd.resample_uniform(t, [0.0, 1.0, 3.0], 0.5)
    assert v == pytest.approx(g)


def test_band_mean_empty():
    with pytest.raises(ValueError):
        psd.band_mean([1.0, 2.0], [1.0, 1.0], 5.0, 6.0)
