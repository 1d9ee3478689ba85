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


def _ngspice_ready():
    import os, shutil
    return shutil.which("ngspice") and os.environ.get("PDK_ROOT")


@pytest.mark.skipif(not _ngspice_ready(), reason="needs ngspice")
def test_trnoise_calibration(tmp_path):
    """ngspice trnoise levels behind psd.trnoise_params: white 2 NA^2 NT, 1/f NAMP^2/(pi f)."""
    import subprocess
    na, namp = psd.trnoise_params(4e-22, 1e-15, 10e-12)
    (tmp_path / "cal.cir").write_text(f"""* trnoise calibration
I1 0 a trnoise({na:.6e} 10p 0 0)
R1 a 0 1
I2 0 b trnoise(0 10p 1 {namp:.6e})
R2 b 0 1
.tran 10p 5u
.control
setseed 3
run
linearize v(a) v(b)
wrdata cal.txt v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "cal.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    d = np.loadtxt(tmp_path / "cal.txt")
    fs = 1 / (d[1, 0] - d[0, 0])
    f, p = psd.welch_psd(d[:, 1], fs)
    assert psd.band_mean(f, p, 1e8, 2e10) == pytest.approx(4e-22, rel=0.05)
    f, p = psd.welch_psd(d[:, 3], fs, nperseg=2 ** 17)
    # 1/f: f*S(f) averaged over 10 MHz .. 1 GHz (Kasdin sequence, ~0.3 dB scatter over the band)
    sel = (f > 1e7) & (f < 1e9)
    assert np.mean(p[sel] * f[sel]) == pytest.approx(1e-15, rel=0.15)


def test_fit_and_params():
    f = np.logspace(3, 9, 61)
    sw, k = psd.fit_white_flicker(f, 1e-22 + 3e-15 / f)
    assert sw == pytest.approx(1e-22, rel=1e-6) and k == pytest.approx(3e-15, rel=1e-6)
    na, namp = psd.trnoise_params(1e-22, 1e-15, 20e-12)
    assert 2 * na ** 2 * 20e-12 == pytest.approx(1e-22) and namp ** 2 / np.pi == pytest.approx(1e-15)


def test_noise_samples_pwl_level():
    """psd.noise_samples: the LINEAR interpolation of the samples (what a PWL source plays) has the asked
    one-sided PSD up to f_max (droop of linear interpolation, sinc^4, pre-emphasised) and nothing above."""
    rng = np.random.default_rng(5)
    dt, n, sw, k = 20e-12, 2 ** 16, 4e-22, 1e-13
    x = psd.noise_samples(rng, sw, k, dt, n, 20e9)
    up = 8
    t, tf = np.arange(n) * dt, np.arange(n * up) * dt / up
    f, p = psd.welch_psd(np.interp(tf, t, x), up / dt, nperseg=n * up // 16)
    for lo, hi in [(1e8, 1e9), (1e9, 5e9), (5e9, 1e10), (1e10, 1.5e10), (1.5e10, 2e10)]:
        sel = (f >= lo) & (f < hi)
        assert np.mean(p[sel] / (sw + k / f[sel])) == pytest.approx(1.0, abs=0.04), (lo, hi)
    assert psd.band_mean(f, p, 2.2e10, 2.8e10) < 1e-3 * sw
    # same seed, same waveform (what ngspice-45 trnoise does not give)
    again = psd.noise_samples(np.random.default_rng(5), sw, k, dt, n, 20e9)
    assert np.array_equal(x, again)
