"""The TIA's large-signal law: the input pair's tanh law and the virtual grounds' step response.

With u = (i1 - c) w / a the pair's linear-equivalent input, which the cells' current drives
linearly, the virtual grounds sit at v - v0 = w atanh(u / w) = u + d(u), and the output in the
band falls short by d(u)."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from . import dwa, modulator

PERIOD_S = 1 / modulator.CLOCK_HZ

# the stretches that the code-stream bench plays: the codes of a
# -1 dBFS 1 kHz sine from the modulator's first sample, 4 lead-in clocks from a settled
# start at the stretch's first code, then 20 clocks measured
STREAM_LEVEL_DBFS = -1.0
STREAM_HZ = 1000.0
STREAM_RECORD = 4096
STRETCHES = (("zero", 3076), ("peak", 3804))
LEAD_IN = 4
MEASURED = 20

# response kept after a step, in clock periods, and the phases of a period at which the
# record reads it: dense near the edge, where the virtual grounds move fastest
RESPONSE_PERIODS = 12
PHASES = np.concatenate([np.linspace(0.0, 0.15, 7), np.linspace(0.2, 0.95, 7)])


@dataclass
class Law:
    """i1 = amplitude tanh((v - offset_v) / width) + offset_a, amperes and volts."""
    amplitude: float
    width: float
    offset_v: float = 0.0
    offset_a: float = 0.0

    def current(self, volts):
        return self.amplitude * np.tanh((np.asarray(volts, dtype=float) - self.offset_v) / self.width) + self.offset_a

    def linear_input(self, current):
        """u, volts: the input a linear pair of the same transconductance would need."""
        return (np.asarray(current, dtype=float) - self.offset_a) * self.width / self.amplitude

    def excess(self, u):
        """d(u) = w atanh(u / w) - u, the virtual grounds' voltage beyond the linear u."""
        ratio = np.asarray(u, dtype=float) / self.width
        if np.any(np.abs(ratio) >= 0.999):
            raise ValueError(f"the linear virtual-ground voltage reaches {np.max(np.abs(ratio)):.3f} of the pair's "
                             "width: the pair is slewing, outside the law's use")
        return self.width * np.arctanh(ratio) - np.asarray(u, dtype=float)

    def check(self):
        if not (np.isfinite(self.amplitude) and np.isfinite(self.width) and self.width > 0 and self.amplitude != 0):
            raise ValueError("the law needs a finite amplitude and a positive width")


def law_samples(volts, current):
    """The pair's samples as two equal, finite float vectors of at least 20 values."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or volts.ndim != 1 or len(volts) < 20:
        raise ValueError("the law needs two equal vectors of at least 20 samples")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise ValueError("the law's samples must be finite")
    return volts, current


def fit_law(volts, current, least_span=3.0, amplitude=None, least_pinned_v=5e-3):
    """Fit i1 = a tanh((v - v0) / w) + c to samples of the pair, which must reach at least
    least_span widths of v from end to end, so that the bend is seen and not guessed.

    A pair that holds its inputs well inside that range is fitted with a given amplitude
    instead, its tail current, which is where i1 ends when one side takes it all. Then the
    width follows from the slope alone and the samples need only span least_pinned_v."""
    if amplitude is not None:
        return fit_pinned(volts, current, amplitude, least_pinned_v)
    volts, current = law_samples(volts, current)
    slope = np.polyfit(volts, current, 1)[0]
    start = [np.ptp(current) / 2 * np.sign(slope), max(np.ptp(volts) / 4, 1e-3), np.median(volts), 0.0]
    try:
        found, _ = optimize.curve_fit(lambda v, a, w, v0, c: a * np.tanh((v - v0) / w) + c, volts, current, p0=start,
                                      maxfev=20000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ValueError(f"the tanh law does not fit: {error}") from error
    law = Law(*found)
    law.check()
    if np.ptp(volts) < least_span * law.width:
        raise ValueError(f"the samples span {np.ptp(volts) * 1e3:.1f} mV, under {least_span} widths of "
                         f"{law.width * 1e3:.1f} mV")
    return law


def fit_pinned(volts, current, amplitude, least_v):
    """The tanh law with |a| given: width, offsets and the sign of a from the samples."""
    volts, current = law_samples(volts, current)
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"the law's amplitude must be a positive current, not {amplitude!r}")
    if np.ptp(volts) < least_v:
        raise ValueError(f"the samples span {np.ptp(volts) * 1e3:.2f} mV, under {least_v * 1e3:.1f} mV")
    slope = np.polyfit(volts, current, 1)[0]
    signed = amplitude * np.sign(slope)
    start = [max(abs(signed / slope), 1e-3), np.median(volts), 0.0]
    try:
        found, _ = optimize.curve_fit(lambda v, w, v0, c: signed * np.tanh((v - v0) / w) + c, volts, current,
                                      p0=start, maxfev=20000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ValueError(f"the tanh law does not fit: {error}") from error
    law = Law(signed, *found)
    law.check()
    return law


def step_response(time, u, moment, step_a, periods=RESPONSE_PERIODS, phases=PHASES):
    """(periods, phases) of the linear virtual-ground voltage for a unit step of current
    that a clock edge starts at `moment`, read from a run where the step is step_a, less
    what u was just before the edge."""
    time = np.asarray(time, dtype=float)
    u = np.asarray(u, dtype=float)
    if not step_a or not np.isfinite(step_a):
        raise ValueError("the step must be finite and not zero")
    if moment - 0.05 * PERIOD_S < time[0] or moment + periods * PERIOD_S > time[-1]:
        raise ValueError("the run does not hold the step's whole response")
    before = np.interp(moment - 0.02 * PERIOD_S, time, u)
    grid = moment + (np.arange(periods)[:, None] + np.asarray(phases)[None, :]) * PERIOD_S
    return (np.interp(grid, time, u) - before) / step_a


def linear_input(steps, response):
    """(clocks, phases) of u for a record of current steps, steps[n] taken at clock n's edge."""
    steps = np.asarray(steps, dtype=float)
    response = np.asarray(response, dtype=float)
    result = np.empty((len(steps), response.shape[1]))
    # one FIR filter a phase, its taps the response period by period
    for phase in range(response.shape[1]):
        result[:, phase] = signal.lfilter(response[:, phase], [1.0], steps)
    return result


def period_weights(phases=PHASES):
    """Trapezoid weights that average a quantity read at the phases over a whole period,
    the last phase standing for the period's end and the next period's start alike."""
    edges = np.concatenate([np.asarray(phases, dtype=float), [1.0 + phases[0]]])
    widths = np.diff(edges)
    weights = np.zeros(len(phases))
    weights += widths / 2
    weights += np.roll(widths, 1) / 2
    return weights / weights.sum()


def output_error(current, response, law, chunk=1 << 17):
    """Per-clock average of d(u) for a record of the cells' differential current, volts.

    The output falls short by this: subtract it from the record."""
    current = np.asarray(current, dtype=float)
    steps = np.diff(np.concatenate([[current[0]], current]))
    weights = period_weights()
    error = np.empty(len(current))
    # u carries the responses of up to `periods` earlier steps into each chunk
    periods = response.shape[0]
    for start in range(0, len(current), chunk):
        first = max(0, start - periods)
        u = linear_input(steps[first:start + chunk], response)[start - first:]
        error[start:start + chunk] = (law.excess(u) * weights).sum(axis=1)
    return error


def stream_stretches():
    """{name: (codes, states)} of the code-stream bench's stretches, lead-in first."""
    codes = modulator.modulate(modulator.sine(STREAM_LEVEL_DBFS, STREAM_HZ, STREAM_RECORD))
    states = dwa.cell_states(codes)
    played = LEAD_IN + MEASURED
    return {name: (codes[first:first + played], states[first:first + played]) for name, first in STRETCHES}


def cells_current(states, levels):
    """Differential current of the cells for (clocks, cells) states, levels (cells, 3)."""
    states = np.asarray(states, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if states.ndim != 2 or states.shape[1] != levels.shape[0]:
        raise ValueError("one state a cell and clock, and one row of levels a cell")
    return levels[np.arange(levels.shape[0])[None, :], states + 1].sum(axis=1)


def stretch_swing(current, response, law, fine=64):
    """Peak-to-peak v - v0 over the measured clocks of a stretch, from a settled start at
    its first current; current[n] is the cells' current from clock n's edge."""
    current = np.asarray(current, dtype=float)
    steps = np.diff(current)
    clocks = len(current)
    phases = np.linspace(0.0, 1.0, fine, endpoint=False)
    # the response on a fine grid of its own, from the phases it was read at
    periods = response.shape[0]
    coarse = (np.arange(periods)[:, None] + PHASES[None, :]).ravel()
    fine_grid = (np.arange(periods)[:, None] + phases[None, :]).ravel()
    dense = np.interp(fine_grid, coarse, response.ravel(), left=0.0).reshape(periods, fine)
    padded = np.concatenate([[0.0], steps])
    u = linear_input(padded, dense)
    measured = u[LEAD_IN:clocks].ravel()
    volts = measured + law.excess(measured)
    return float(np.ptp(volts))
