import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import spectrum  # noqa: E402

CLOCK = 3.072e6


def tone(count, frequency, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * frequency / CLOCK * np.arange(count))


def test_pure_tone_floor():
    count = spectrum.coherent_length(1000, CLOCK, 64)
    assert spectrum.thdn_db(tone(count, 1000), CLOCK, 1000) < -200


def test_harmonic_alone():
    count = spectrum.coherent_length(1000, CLOCK, 64)
    record = tone(count, 1000) + 1e-4 * tone(count, 3000)
    assert spectrum.thdn_db(record, CLOCK, 1000) == pytest.approx(-80.0, abs=0.01)


def test_harmonic_and_white_noise():
    # white noise of variance s^2 over 0..fs/2 puts s^2 * 19980 / 1536000 in the band
    count = spectrum.coherent_length(1000, CLOCK, 128)
    sigma = 1e-3
    noise = sigma * np.random.default_rng(5).standard_normal(count)
    record = tone(count, 1000) + 3e-5 * tone(count, 5000) + noise
    expected = 10 * np.log10(((3e-5) ** 2 / 2 + sigma ** 2 * 19980 / 1.536e6) / 0.5)
    assert spectrum.thdn_db(record, CLOCK, 1000) == pytest.approx(expected, abs=0.15)


def test_out_of_band_harmonic_does_not_count():
    count = spectrum.coherent_length(1000, CLOCK, 64)
    record = tone(count, 1000) + 1e-2 * tone(count, 48000) + 1e-6 * tone(count, 7000)
    assert spectrum.thdn_db(record, CLOCK, 1000) == pytest.approx(-120.0, abs=0.05)


def test_bad_records_fail():
    count = spectrum.coherent_length(1000, CLOCK, 8)
    with pytest.raises(ValueError):
        spectrum.thdn_db(tone(count + 100, 1000), CLOCK, 1000)
    broken = tone(count, 1000)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.thdn_db(broken, CLOCK, 1000)
    with pytest.raises(ValueError):
        spectrum.thdn_db(np.zeros(count), CLOCK, 1000)
    with pytest.raises(ValueError):
        spectrum.coherent_length(1001, CLOCK, 3)


def test_band_power_known_integrals():
    frequencies = np.array([2.0, 20.0, 200.0, 2e3, 2e4])
    white = np.full(5, 4e-16)
    assert spectrum.band_power(frequencies, white) == pytest.approx(4e-16 * 19980, rel=1e-12)
    flicker = 1e-12 / frequencies
    assert spectrum.band_power(frequencies, flicker) == pytest.approx(1e-12 * np.log(1000), rel=1e-12)
    # f^-2 from 20 Hz to 20 kHz: S1 f1 (1 - 1/1000)
    falling = 1e-10 * (20 / frequencies) ** 2
    assert spectrum.band_power(frequencies, falling) == pytest.approx(1e-10 * 20 * 0.999, rel=1e-9)
    # the band may start between grid points
    assert spectrum.band_power(frequencies, white, (50, 500)) == pytest.approx(4e-16 * 450, rel=1e-12)


def test_band_power_bad_input():
    frequencies = np.array([20.0, 200.0, 2e4])
    with pytest.raises(ValueError):
        spectrum.band_power(frequencies, np.array([1.0, -1.0, 1.0]))
    with pytest.raises(ValueError):
        spectrum.band_power(frequencies, np.array([1.0, np.nan, 1.0]))
    with pytest.raises(ValueError):
        spectrum.band_power(np.array([20.0, 200.0, 2e3]), np.ones(3))
    with pytest.raises(ValueError):
        spectrum.band_power(np.array([200.0, 20.0, 2e4]), np.ones(3))


@pytest.mark.parametrize("shape", ["white", "flicker"])
def test_shaped_noise_has_its_density(shape):
    frequencies = np.array([2.0, 20.0, 200.0, 2e3, 2e4])
    density = np.full(5, 1e-12) if shape == "white" else 1e-10 / frequencies
    count = 1 << 20
    noise = spectrum.shaped_noise(frequencies, density, count, CLOCK, np.random.default_rng(7))
    power = np.abs(np.fft.rfft(noise)) ** 2 * 2 / (count * CLOCK)
    bins = np.fft.rfftfreq(count, 1 / CLOCK)
    # 200 Hz up: enough bins that one draw lies within a few percent
    band = (bins >= 200) & (bins <= 20e3)
    measured = power[band].sum() * (bins[1] - bins[0])
    assert measured == pytest.approx(spectrum.band_power(frequencies, density, (200, 20e3)), rel=0.08)
    # above the sweep the last density holds
    high = (bins > 100e3) & (bins < 1e6)
    assert power[high].mean() == pytest.approx(density[-1], rel=0.05)


def test_noise_shaper_draws_what_shaped_noise_does():
    frequencies = np.array([2.0, 2e4])
    density = np.array([4e-12, 1e-12])
    shaper = spectrum.NoiseShaper(frequencies, density, 4096, CLOCK)
    shared = np.random.default_rng(3)
    first, second = shaper.draw(shared), shaper.draw(shared)
    single = np.random.default_rng(3)
    assert np.array_equal(first, spectrum.shaped_noise(frequencies, density, 4096, CLOCK, single))
    assert np.array_equal(second, spectrum.shaped_noise(frequencies, density, 4096, CLOCK, single))
    assert not np.allclose(first, second)
    with pytest.raises(ValueError):
        spectrum.NoiseShaper(frequencies, density, 1, CLOCK)
    with pytest.raises(ValueError):
        spectrum.NoiseShaper(frequencies, -density, 4096, CLOCK)


def test_spectrum_reads_a_known_tone_and_harmonic_in_dbfs():
    clock = 3.072e6
    count = spectrum.coherent_length(1000.0, clock, 16)
    n = np.arange(count)
    record = 1.0 * np.sin(2 * np.pi * 1000.0 / clock * n) + 0.01 * np.sin(2 * np.pi * 3000.0 / clock * n)
    frequencies, level = spectrum.spectrum_dbfs(record, clock, 2.0)
    tone = level[np.argmin(np.abs(frequencies - 1000.0))]
    third = level[np.argmin(np.abs(frequencies - 3000.0))]
    assert tone == pytest.approx(-6.02, abs=0.01)
    assert third == pytest.approx(-46.02, abs=0.01)
    assert frequencies[-1] > 1e6 and np.all(np.diff(frequencies) > 0)


def test_spectrum_refuses_a_short_or_undefined_record():
    with pytest.raises(ValueError):
        spectrum.spectrum_dbfs(np.zeros(10), 3.072e6, 2.0)
    with pytest.raises(ValueError):
        spectrum.spectrum_dbfs(np.full(128, np.nan), 3.072e6, 2.0)


def test_dynamic_range_of_a_white_floor():
    # white noise of variance s^2 over 0..fs/2 puts s^2 * 19980 / 1536000 in the band, less
    # the five tone bins; against a 2 V peak sine of 2 V^2
    count = spectrum.coherent_length(1000, CLOCK, 341)
    sigma = 1e-4
    noise = sigma * np.random.default_rng(11).standard_normal(count)
    width = CLOCK / count
    band = 19980 - (2 * spectrum.SIGNAL_BINS + 1) * width
    expected = 10 * np.log10(2.0 / (sigma ** 2 * band / 1.536e6))
    assert spectrum.dynamic_range_db(noise + tone(count, 1000, 2e-3), CLOCK, 1000, 2.0) == pytest.approx(expected, abs=0.2)


def test_dynamic_range_removes_the_tone_at_any_level():
    count = spectrum.coherent_length(1000, CLOCK, 64)
    noise = 1e-5 * np.random.default_rng(3).standard_normal(count)
    figures = [spectrum.dynamic_range_db(noise + tone(count, 1000, amplitude), CLOCK, 1000, 2.0)
               for amplitude in (2e-3, 2e-2, 1.0)]
    assert max(figures) - min(figures) < 0.01
    # a harmonic of the tone stays in: 1e-5 V peak is 5e-11 V^2 against 2 V^2
    alone = spectrum.dynamic_range_db(tone(count, 1000, 2e-3) + 1e-5 * tone(count, 3000), CLOCK, 1000, 2.0)
    assert alone == pytest.approx(10 * np.log10(2.0 / 5e-11), abs=0.01)
    # the full-scale reference scales the figure, the tone's own level does not
    assert (spectrum.dynamic_range_db(noise + tone(count, 1000, 2e-3), CLOCK, 1000, 1.0)
            == pytest.approx(figures[0] - 20 * np.log10(2), abs=1e-9))


def test_dynamic_range_refuses_garbled_records():
    count = spectrum.coherent_length(1000, CLOCK, 8)
    record = tone(count, 1000, 2e-3) + 1e-6 * np.random.default_rng(1).standard_normal(count)
    with pytest.raises(ValueError):
        spectrum.dynamic_range_db(record[:-7], CLOCK, 1000, 2.0)
    broken = record.copy()
    broken[5] = np.inf
    with pytest.raises(ValueError):
        spectrum.dynamic_range_db(broken, CLOCK, 1000, 2.0)
    with pytest.raises(ValueError):
        spectrum.dynamic_range_db(record, CLOCK, 1000, 0.0)
    with pytest.raises(ValueError):
        spectrum.dynamic_range_db(np.zeros(count), CLOCK, 1000, 2.0)
    with pytest.raises(ValueError):
        spectrum.dynamic_range_db(record.reshape(2, -1), CLOCK, 1000, 2.0)
