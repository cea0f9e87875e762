import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import dac, spectrum  # noqa: E402

UNIT = dac.UNIT_A
NS = 1e-9


def quiet(cells=2):
    parameters = dac.ideal(cells=cells)
    parameters.levels = np.array([[-6.0, 0.1, 6.2], [-6.4, -0.1, 6.5]])[:cells] * 1e-6
    return parameters


def test_current_of_known_states():
    parameters = quiet()
    parameters.charges = np.array([[0.0, 1.0, 2.0], [3.0, 0.5, 4.0], [5.0, 6.0, 0.0]]) * 1e-15
    states = np.array([[0, 0], [1, -1], [1, 0], [-1, 1]])
    current = dac.differential_current(states, parameters, np.random.default_rng(0))
    expected_static = np.array([0.0, 6.2 - 6.4, 6.2 - 0.1, -6.0 + 6.5]) * 1e-6
    # charges of (previous, now) per cell; the first period counts as staying
    expected_charge = np.array([0.5 + 0.5, 4.0 + 3.0, 0.0 + 1.0, 5.0 + 4.0]) * 1e-15
    assert current == pytest.approx(expected_static + expected_charge * dac.CLOCK_HZ, rel=1e-12)


def test_current_of_per_cell_charges():
    parameters = quiet()
    first = np.array([[0.0, 1.0, 2.0], [3.0, 0.5, 4.0], [5.0, 6.0, 0.0]]) * 1e-15
    parameters.charges = np.array([first, 10 * first])
    states = np.array([[0, 0], [1, -1], [1, 0], [-1, 1]])
    current = dac.differential_current(states, parameters, np.random.default_rng(0))
    expected_static = np.array([0.0, 6.2 - 6.4, 6.2 - 0.1, -6.0 + 6.5]) * 1e-6
    expected_charge = np.array([0.5 + 5.0, 4.0 + 30.0, 0.0 + 10.0, 5.0 + 40.0]) * 1e-15
    assert current == pytest.approx(expected_static + expected_charge * dac.CLOCK_HZ, rel=1e-12)
    # the cells swapped swap their charges
    swapped = dac.differential_current(states[:, ::-1], parameters, np.random.default_rng(0))
    assert swapped[1] != pytest.approx(current[1])


def test_bounce_acts_on_switching_cells_for_each_cell_that_holds():
    parameters = quiet()
    parameters.charges = np.zeros((3, 3))
    parameters.bounce = np.array([[0.0, 1.0, 2.0], [3.0, 0.0, 4.0], [5.0, 6.0, 0.0]]) * 1e-15
    # both switch, then only the first, then only the second, then both hold
    states = np.array([[0, 0], [1, -1], [-1, -1], [-1, 0], [-1, 0]])
    current = dac.differential_current(states, parameters, np.random.default_rng(0))
    static = np.array([0.1 - 0.1, 6.2 - 6.4, -6.0 - 6.4, -6.0 - 0.1, -6.0 - 0.1]) * 1e-6
    # one cell fewer than all: each switching cell loses one bounce charge
    expected_charge = np.array([0.0, 0.0, -5.0, -1.0, 0.0]) * 1e-15
    assert current == pytest.approx(static + expected_charge * dac.CLOCK_HZ, rel=1e-12)
    # a holding cell takes no bounce, whatever the diagonal says
    parameters.bounce = parameters.bounce + np.eye(3) * 7e-15
    again = dac.differential_current(states, parameters, np.random.default_rng(0))
    assert again == pytest.approx(current, rel=1e-12)


def test_bounce_per_cell():
    alone = np.array([[0.1, 1.0, 2.0], [3.0, 0.0, 4.0], [5.0, 6.0, 0.2]])
    together = alone + np.array([[9.0, 15.0, -30.0], [0.0, 0.0, 45.0], [3.0, -3.0, 9.0]])
    bounce = dac.bounce_per_cell(alone, together, 16)
    assert bounce == pytest.approx(np.array([[0.0, 1.0, -2.0], [0.0, 0.0, 3.0], [0.2, -0.2, 0.0]]))
    # the other way round the sign turns
    assert dac.bounce_per_cell(together, alone, 16) == pytest.approx(-bounce)


def test_settled_output_is_transimpedance_times_current():
    parameters = dac.ideal()
    codes = np.full(2000, 16)
    volts = dac.output(codes, parameters, np.random.default_rng(0))
    assert volts[-1] == pytest.approx(2.0, rel=1e-9)
    # the pole: after one period a step has reached 1 - exp(-2 pi f_p / f_clk) of its way
    assert volts[1] == pytest.approx(2.0 * (1 - np.exp(-2 * np.pi * 400e3 / dac.CLOCK_HZ)), rel=1e-9)


def test_cell_noise_follows_the_cells_in_use():
    parameters = dac.ideal()
    frequencies = np.array([1.0, 1e6])
    parameters.cell_noise = dac.Density(frequencies, np.full(2, 1e-22))
    count = 1 << 18
    rng = np.random.default_rng(3)
    on = dac.differential_current(np.ones((count, 16), dtype=int), parameters, rng) - 16 * 2 * UNIT
    off = dac.differential_current(np.zeros((count, 16), dtype=int), parameters, rng)
    # white over 0..fs/2: 16 cells of variance S fs / 2 each
    assert on.var() == pytest.approx(16 * 1e-22 * dac.CLOCK_HZ / 2, rel=0.03)
    assert off.var() == 0


def test_quantization_alone():
    # a second-order 33-level modulator at an oversampling ratio of 76.8: about -112.7 dB
    assert dac.thdn_db(dac.ideal()) == pytest.approx(-112.7, abs=0.5)


def test_dynamic_range_of_the_modulator_alone():
    # the quantization noise left in the band with a -60 dBFS tone, against a 2 V peak sine
    assert dac.dr_db(dac.ideal()) == pytest.approx(110.1, abs=0.3)


def test_dynamic_range_of_a_known_output_floor():
    # white output noise of 1e-14 V^2/Hz puts 2.0e-10 V^2 in the band (less the tone's five
    # bins), beside the modulator's own 1.55e-11 V^2 (110.1 dB)
    parameters = dac.ideal()
    parameters.zero_code_noise = dac.Density(np.array([1.0, 1e7]), np.full(2, 1e-14))
    band = 19980 - 5 * dac.CLOCK_HZ / spectrum.coherent_length(1000.0, dac.CLOCK_HZ, 64)
    expected = 10 * np.log10(2.0 / (1e-14 * band + 2.0 / 10 ** 11.01))
    assert dac.dr_db(parameters, periods=64) == pytest.approx(expected, abs=0.25)


def test_polarity_gain_difference():
    # positive cells 0.1 % strong and negative 0.1 % weak: y = x + e|x|, whose even
    # harmonics up to 20 kHz hold 0.18893 e^2 of the signal power, -67.24 dB
    parameters = dac.ideal()
    parameters.levels = np.tile([-2 * UNIT * (1 - 1e-3), 0.0, 2 * UNIT * (1 + 1e-3)], (16, 1))
    assert dac.thdn_db(parameters, periods=64) == pytest.approx(-67.24, abs=0.3)


def test_asymmetry_charges():
    charges = dac.asymmetry_charges(UNIT, 0.1 * NS)
    assert charges[1, 2] == pytest.approx(UNIT * 0.1 * NS)
    assert charges[2, 1] == pytest.approx(UNIT * 0.1 * NS)
    assert charges[1, 0] == pytest.approx(-UNIT * 0.1 * NS)
    assert charges[0, 2] == 0 and charges[2, 0] == 0 and np.all(np.diag(charges) == 0)


def test_asymmetry_spoils_thdn_more_as_it_grows():
    results = []
    for asymmetry in (0.01 * NS, 0.1 * NS):
        parameters = dac.ideal()
        parameters.charges = dac.asymmetry_charges(UNIT, asymmetry)
        results.append(dac.thdn_db(parameters, periods=64))
    assert results[0] < -90 and results[1] > -90
    assert results[1] - results[0] == pytest.approx(20, abs=3)


def test_bad_parameters_fail():
    for change in ({"levels": np.zeros((16, 2))}, {"charges": np.zeros((2, 3))}, {"charges": np.zeros((15, 3, 3))}, {"bounce": np.zeros((3, 2))},
                   {"bounce": np.full((3, 3), np.inf)},
                   {"transimpedance_ohm": -1.0}, {"levels": np.full((16, 3), np.nan)}):
        parameters = dac.ideal()
        for key, value in change.items():
            setattr(parameters, key, value)
        with pytest.raises(ValueError):
            dac.differential_current(np.zeros((4, 16), dtype=int), parameters, np.random.default_rng(0))
    with pytest.raises(ValueError):
        dac.differential_current(np.zeros((4, 8), dtype=int), dac.ideal(), np.random.default_rng(0))


def test_density_band_power():
    density = dac.Density(np.array([20.0, 20e3]), np.full(2, 1e-16))
    assert density.band_power() == pytest.approx(1e-16 * 19980)
    assert spectrum.BAND_HZ == (20.0, 20e3)
