"""THD+N of a sampled output, band integrals of noise densities, and noise with a given density."""

import numpy as np

BAND_HZ = (20.0, 20e3)

# bins on each side of the fundamental that count as signal; a Hann window spreads a
# coherent tone over one bin either side
SIGNAL_BINS = 2


def coherent_length(frequency_hz, clock_hz, periods):
    """Samples in exactly `periods` periods of the tone; fails unless the clock divides evenly."""
    per_period = clock_hz / frequency_hz
    if abs(per_period - round(per_period)) > 1e-9 * per_period:
        raise ValueError(f"{frequency_hz} Hz is not a whole number of clock periods at {clock_hz} Hz")
    return int(round(per_period)) * periods


def tone_and_rest(samples, clock_hz, frequency_hz, band_hz=BAND_HZ):
    """Power of the tone and of everything else in the band, in the record's units squared.

    The record must hold a whole number of periods of the tone. A periodic Hann window keeps
    the clock-rate noise of the modulator out of the band; the bins are scaled by the
    window's power, so that a coherent tone and white noise both read the power they have.
    The tone is its bin and SIGNAL_BINS either side, and the rest leaves those bins out.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("the record must be one-dimensional and hold at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds values that are not finite")
    count = len(samples)
    periods = count * frequency_hz / clock_hz
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the record holds {periods:.4f} periods of the tone, not a whole number")
    tone = int(round(periods))

    # periodic Hann: the symmetric one of np.hanning leaks a coherent tone to about -121 dB
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 * 2 / (count * np.sum(window ** 2))
    frequencies = np.fft.rfftfreq(count, 1.0 / clock_hz)
    signal = power[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    band = (frequencies >= band_hz[0]) & (frequencies <= band_hz[1])
    band[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1] = False
    if signal <= 0:
        raise ValueError("no fundamental in the record")
    return signal, power[band].sum()


def thdn_db(samples, clock_hz, frequency_hz, band_hz=BAND_HZ):
    """Power in the band outside the fundamental against the fundamental, in dB."""
    signal, rest = tone_and_rest(samples, clock_hz, frequency_hz, band_hz)
    return 10 * np.log10(rest / signal)


def dynamic_range_db(samples, clock_hz, frequency_hz, full_scale_peak, band_hz=BAND_HZ):
    """Dynamic range as a user measures it: a full-scale sine's power against the noise and
    distortion in the band with the (small) tone removed, in dB.

    full_scale_peak is the peak of the full-scale sine in the record's units, 2 V
    differential for IBADEX, whatever the circuit's own full scale.
    """
    if not full_scale_peak > 0:
        raise ValueError("the full-scale peak must be positive")
    _, rest = tone_and_rest(samples, clock_hz, frequency_hz, band_hz)
    if not rest > 0:
        raise ValueError("no noise or distortion in the band")
    return 10 * np.log10(full_scale_peak ** 2 / 2 / rest)


def spectrum_dbfs(samples, clock_hz, full_scale, bands=400):
    """(frequencies, dBFS) of a record under a periodic Hann window, a full-scale sine at 0 dBFS.

    Every bin up to 20 kHz is kept; above it each of `bands` log-spaced bands keeps its largest bin.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("the spectrum needs a finite one-dimensional record of at least 64 samples")
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    magnitude = np.abs(np.fft.rfft((samples - samples.mean()) * window)) / (full_scale * count / 4)
    frequencies = np.fft.rfftfreq(count, 1.0 / clock_hz)
    level = 20 * np.log10(np.maximum(magnitude, 1e-15))
    keep = (frequencies > 0) & (frequencies <= BAND_HZ[1])
    result_f, result_l = list(frequencies[keep]), list(level[keep])
    edges = np.geomspace(BAND_HZ[1], frequencies[-1], bands + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((frequencies > low) & (frequencies <= high))[0]
        if len(inside):
            peak = inside[np.argmax(level[inside])]
            result_f.append(frequencies[peak])
            result_l.append(level[peak])
    return np.array(result_f), np.array(result_l)


def band_power(frequencies, density, band_hz=BAND_HZ):
    """Integral of a one-sided power density over the band, piecewise power law between points.

    This is the rule ngspice's noise analysis integrates with, so the two agree on the same grid.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1 or len(frequencies) < 2:
        raise ValueError("frequencies and densities must be two equal vectors of two points or more")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density is negative or not finite")
    low, high = band_hz
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low} to {high} Hz is not inside the sweep")

    total = 0.0
    for index in range(len(frequencies) - 1):
        f1, f2 = frequencies[index], frequencies[index + 1]
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        s1, s2 = density[index], density[index + 1]
        if s1 == 0 or s2 == 0:
            # a zero end: straight line in between
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 - slope * f1) * (b - a) + slope * (b * b - a * a) / 2
            continue
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(b / a)
        else:
            total += s1 * f1 / (exponent + 1) * ((b / f1) ** (exponent + 1) - (a / f1) ** (exponent + 1))
    return total


def density_on_grid(frequencies, density, grid):
    """A density given at `frequencies`, read at `grid` on straight lines in log-log.

    Below the first point and above the last the end values hold, and 0 Hz gets nothing.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density is negative or not finite")
    if density.max() == 0:
        return np.zeros_like(grid)
    logs = np.log(np.maximum(density, density.max() * 1e-30))
    inside = np.clip(grid, frequencies[0], frequencies[-1])
    values = np.exp(np.interp(np.log(np.maximum(inside, frequencies[0])), np.log(frequencies), logs))
    values[grid <= 0] = 0
    return values


class NoiseShaper:
    """Gaussian noise of `count` samples at `clock_hz` whose one-sided density follows
    `density`, one independent record a draw."""

    def __init__(self, frequencies, density, count, clock_hz):
        if count < 2:
            raise ValueError("noise needs two samples or more")
        self.count = count
        bins = np.fft.rfftfreq(count, 1.0 / clock_hz)
        target = density_on_grid(frequencies, density, bins)
        target[-1] = 0 if count % 2 == 0 else target[-1]
        # E|X_k|^2 = N S_k fs / 2 gives the density S_k after the inverse transform
        self.scale = np.sqrt(count * target * clock_hz / 2 / 2)

    def draw(self, rng):
        size = len(self.scale)
        spectrum = self.scale * (rng.standard_normal(size) + 1j * rng.standard_normal(size))
        return np.fft.irfft(spectrum, self.count)


def shaped_noise(frequencies, density, count, clock_hz, rng):
    """Gaussian noise of `count` samples at `clock_hz` whose one-sided density follows `density`."""
    return NoiseShaper(frequencies, density, count, clock_hz).draw(rng)
