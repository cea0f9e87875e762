import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import modulator  # noqa: E402


def test_codes_track_dc_and_stay_in_range():
    codes = modulator.modulate(np.full(4096, 5.3))
    assert codes.min() >= 4 and codes.max() <= 7
    assert abs(codes[100:].mean() - 5.3) < 1e-3
    negative = modulator.modulate(np.full(4096, -5.3))
    assert abs(negative[100:].mean() + 5.3) < 1e-3


def test_noise_transfer_is_second_order():
    # y - x = (1 - z^-1)^2 q: the second difference of a bounded error, so the output error
    # integrated twice stays within half a code
    x = modulator.sine(-1.0, 1000.0, 20000)
    codes = modulator.modulate(x)
    error = codes - x
    q = np.cumsum(np.cumsum(error))
    assert np.max(np.abs(q)) <= 0.5 + 1e-9
    assert np.max(np.abs(np.cumsum(error))) <= 1.0 + 1e-9


def test_in_band_error_far_below_first_order():
    n = 1 << 16
    x = modulator.sine(-1.0, 3.072e6 * 43 / n, n)
    codes = modulator.modulate(x)
    spectrum = np.abs(np.fft.rfft((codes - x) * np.hanning(n))) ** 2
    freqs = np.fft.rfftfreq(n, 1 / 3.072e6)
    band = (freqs > 20) & (freqs < 20e3)
    high = (freqs > 600e3) & (freqs < 800e3)
    # NTF at 20 kHz against 700 kHz is about -57 dB for (1 - z^-1)^2
    ratio_db = 10 * np.log10(spectrum[band].mean() / spectrum[high].mean())
    assert ratio_db < -50


def test_full_scale_overload_fails():
    with pytest.raises(ValueError):
        modulator.modulate(np.full(100, 16.4))


def test_main_needs_samples():
    with pytest.raises(SystemExit):
        modulator.main([])
    with pytest.raises(SystemExit):
        modulator.main(["--samples", "0"])
