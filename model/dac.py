"""Behavioural model of the DAC, one sample a clock period."""

from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import dwa, modulator, spectrum, tia

CLOCK_HZ = modulator.CLOCK_HZ
UNIT_A = 3.125e-6
FEEDBACK_OHM = 20e3


@dataclass
class Density:
    """A one-sided noise density on a frequency grid."""
    frequencies: np.ndarray
    values: np.ndarray

    def band_power(self, band_hz=spectrum.BAND_HZ):
        return spectrum.band_power(self.frequencies, self.values, band_hz)


@dataclass
class Parameters:
    levels: np.ndarray          # (cells, 3) amperes in states -1, 0, +1
    charges: np.ndarray         # (cells, 3, 3) or one (3, 3) for all: coulombs a period from state a (row) to b (column)
    transimpedance_ohm: float
    pole_hz: float
    zero_code_noise: Density    # V^2/Hz at the output
    cell_noise: Density         # A^2/Hz of one cell in use
    gain_noise: Density         # 1/Hz, relative
    bounce: np.ndarray = None   # (3, 3) coulombs that a switching cell gains for each cell more that switches with it
    tia_law: tia.Law = None     # the TIA's input pair, and the linear virtual-ground voltage for a step of 1 A
    tia_response: np.ndarray = None  # (periods, phases) from the clock edge, see model/tia.py

    def check(self):
        levels = np.asarray(self.levels)
        charges = np.asarray(self.charges)
        if levels.ndim != 2 or levels.shape[1] != 3 or levels.shape[0] < 1:
            raise ValueError("levels must hold three states for every cell")
        if charges.shape not in ((3, 3), (levels.shape[0], 3, 3)):
            raise ValueError("charges must be 3 x 3, for all cells or for each")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charges))):
            raise ValueError("levels and charges must be finite")
        if self.bounce is not None:
            bounce = np.asarray(self.bounce)
            if bounce.shape != (3, 3) or not np.all(np.isfinite(bounce)):
                raise ValueError("bounce must be 3 x 3 and finite")
        if not self.transimpedance_ohm > 0 or not self.pole_hz > 0:
            raise ValueError("transimpedance and pole must be positive")
        if (self.tia_law is None) != (self.tia_response is None):
            raise ValueError("the TIA's law needs its response, and the response its law")
        if self.tia_law is not None:
            self.tia_law.check()
            response = np.asarray(self.tia_response)
            if response.ndim != 2 or response.shape[1] != len(tia.PHASES) or not np.all(np.isfinite(response)):
                raise ValueError(f"the TIA's response must be finite, periods by {len(tia.PHASES)} phases")


def ideal(cells=dwa.CELLS, unit_a=UNIT_A, feedback_ohm=FEEDBACK_OHM, pole_hz=400e3):
    """Equal cells, no transition error and no noise: the modulator and the selector alone."""
    silent = Density(np.array([1.0, 1e6]), np.zeros(2))
    levels = np.tile([-2 * unit_a, 0.0, 2 * unit_a], (cells, 1))
    return Parameters(levels, np.zeros((3, 3)), feedback_ohm, pole_hz, silent, silent, silent)


def asymmetry_charges(unit_a, asymmetry_s):
    """Charges of a half cell that turns on asymmetry/2 early and off asymmetry/2 late.

    Each half then delivers I_u asymmetry/2 extra for every transition into or out of a
    state, in that state's direction, so q(a, b) = I_u asymmetry (a + b) for a != b.
    """
    states = np.array([-1, 0, 1])
    charges = unit_a * asymmetry_s * (states[:, None] + states[None, :]).astype(float)
    np.fill_diagonal(charges, 0.0)
    return charges


def bounce_per_cell(alone, together, cells):
    """Charge change of a switching cell for each further cell that switches with it, from
    one cell's charges switching alone and with all `cells` cells."""
    bounce = (np.asarray(together) - np.asarray(alone)) / (cells - 1)
    np.fill_diagonal(bounce, 0.0)
    return bounce


def differential_current(states, parameters, rng):
    """Differential current into the TIA for a (samples, cells) array of states.

    With cell k in state s_k[n] (+1, -1 or 0) in period n,

        i[n] = (1 + g[n]) sum_k D_k(s_k[n])  +  f_clk sum_k Q_k[n]  +  sum_k s_k[n] w_k[n]

        Q_k[n] = q_k(s_k[n-1], s_k[n]) + (N[n] - K) b(s_k[n-1], s_k[n])   where the cell switches
        Q_k[n] = q_k(s_k[n], s_k[n])                                        where it holds

    where D_k is the cell's measured current in each state, q_k the charge error of a period
    that takes a cell from one state to another with all K cells switching (or keeps it,
    where only the clock edges act), N[n] the number of cells that switch in period n, b the
    charge that the shared lines' bounce adds for each of them, g the relative gain noise of
    the bias lines and w_k the cell's own current noise.
    """
    parameters.check()
    states = np.asarray(states)
    count, cells = states.shape
    if cells != parameters.levels.shape[0]:
        raise ValueError(f"{cells} cells in the states, {parameters.levels.shape[0]} in the levels")
    noisy = {name: density.values.max() > 0 for name, density in
             (("gain", parameters.gain_noise), ("cell", parameters.cell_noise))}

    charges = np.broadcast_to(parameters.charges, (cells, 3, 3))
    bounce = np.zeros((3, 3)) if parameters.bounce is None else np.array(parameters.bounce, dtype=float)
    np.fill_diagonal(bounce, 0.0)
    states = states.astype(np.int8)
    earlier = np.vstack([states[:1], states[:-1]])
    fewer = (earlier != states).sum(axis=1) - cells

    # each cell's period by one index, (previous + 1) 3 + (state + 1), into tables of nine
    key = ((earlier + 1) * 3 + states + 1).astype(np.intp)
    index = np.arange(cells)[None, :]
    static_table = np.tile(np.asarray(parameters.levels, dtype=float), (1, 3))
    charge_table = charges.reshape(cells, 9)
    static = static_table[index, key].sum(axis=1)
    charge = charge_table[index, key].sum(axis=1) + fewer * bounce.ravel()[key].sum(axis=1)
    own = np.zeros(count)
    if noisy["cell"]:
        shaper = spectrum.NoiseShaper(parameters.cell_noise.frequencies, parameters.cell_noise.values, count,
                                      CLOCK_HZ)
        for cell in range(cells):
            own += states[:, cell] * shaper.draw(rng)
    gain = (spectrum.shaped_noise(parameters.gain_noise.frequencies, parameters.gain_noise.values,
                                  count, CLOCK_HZ, rng) if noisy["gain"] else 0.0)
    return static * (1 + gain) + charge * CLOCK_HZ + own


def output(codes, parameters, rng):
    """Output volts for a record of codes: v[n] = R_t H(i)[n] + n0[n] - e[n], with H the
    TIA's pole, n0 the zero-code noise and e the TIA's large-signal error, the average over
    period n of d(u) (model/tia.py), where the model has the TIA's law."""
    current = differential_current(dwa.cell_states(codes), parameters, rng)
    # exact for a current held over each period: a first-order pole and one period of delay
    decay = np.exp(-2 * np.pi * parameters.pole_hz / CLOCK_HZ)
    volts = parameters.transimpedance_ohm * signal.lfilter([0.0, 1.0 - decay], [1.0, -decay], current)
    if parameters.tia_law is not None:
        volts = volts - tia.output_error(current, parameters.tia_response, parameters.tia_law)
    noise = parameters.zero_code_noise
    if noise.values.max() > 0:
        volts = volts + spectrum.shaped_noise(noise.frequencies, noise.values, len(volts), CLOCK_HZ, rng)
    return volts


def thdn_db(parameters, level_dbfs=-1.0, frequency_hz=1000.0, periods=341, seed=1):
    """THD+N of the model for a sine from the modulator, over a whole number of periods.

    One period is played first and dropped, so the modulator and the pointers start mid-run.
    """
    return spectrum.thdn_db(record(parameters, level_dbfs, frequency_hz, periods, seed), CLOCK_HZ, frequency_hz)


def dr_db(parameters, level_dbfs=-60.0, frequency_hz=1000.0, periods=341, seed=1, full_scale_peak=2.0):
    """Dynamic range: a tone at level_dbfs from the modulator, the noise and distortion in the
    band with the tone removed, against a full-scale sine of full_scale_peak volts."""
    return spectrum.dynamic_range_db(record(parameters, level_dbfs, frequency_hz, periods, seed), CLOCK_HZ,
                                     frequency_hz, full_scale_peak)


def record(parameters, level_dbfs=-1.0, frequency_hz=1000.0, periods=341, seed=1):
    """Output volts for a sine from the modulator over a whole number of periods, after one dropped period."""
    lead = spectrum.coherent_length(frequency_hz, CLOCK_HZ, 1)
    count = spectrum.coherent_length(frequency_hz, CLOCK_HZ, periods)
    codes = modulator.modulate(modulator.sine(level_dbfs, frequency_hz, lead + count))
    volts = output(codes, parameters, np.random.default_rng(seed))
    return volts[lead:]
