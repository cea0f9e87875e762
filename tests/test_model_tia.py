import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, tia  # noqa: E402

LAW = tia.Law(amplitude=-20e-6, width=0.1, offset_v=1e-3, offset_a=0.2e-6)


def test_law_round_trip_and_excess():
    volts = np.linspace(-0.08, 0.08, 9) + LAW.offset_v
    u = LAW.linear_input(LAW.current(volts))
    assert np.allclose(u + LAW.excess(u), volts - LAW.offset_v, atol=1e-12)
    # w atanh(1/2) - w/2 for u = w/2, and the cubic term alone for small u
    assert LAW.excess(0.05) == pytest.approx(0.1 * np.arctanh(0.5) - 0.05, rel=1e-12)
    assert LAW.excess(-1e-3) == pytest.approx(-(1e-3) ** 3 / (3 * 0.1 ** 2), rel=1e-3)
    with pytest.raises(ValueError):
        LAW.excess(np.array([0.0, 0.0999]))


def test_fit_recovers_a_known_law():
    volts = np.linspace(-0.3, 0.25, 400)
    current = LAW.current(volts) + 1e-9 * np.sin(np.arange(400))
    found = tia.fit_law(volts, current)
    assert found.amplitude == pytest.approx(-20e-6, rel=1e-3)
    assert found.width == pytest.approx(0.1, rel=1e-3)
    assert found.offset_v == pytest.approx(1e-3, abs=1e-5)
    # the same law rising
    rising = tia.fit_law(volts, -current)
    assert rising.amplitude == pytest.approx(20e-6, rel=1e-3)


def test_fit_refuses_narrow_or_garbled_samples():
    narrow = np.linspace(-0.05, 0.05, 100)
    with pytest.raises(ValueError):
        tia.fit_law(narrow, LAW.current(narrow))
    volts = np.linspace(-0.3, 0.3, 100)
    current = LAW.current(volts)
    current[5] = np.nan
    with pytest.raises(ValueError):
        tia.fit_law(volts, current)
    with pytest.raises(ValueError):
        tia.fit_law(volts[:-1], LAW.current(volts))


def test_linear_input_adds_each_steps_response():
    response = np.array([[1.0, 2.0], [3.0, 4.0]])
    u = tia.linear_input([1.0, 0.0, -2.0], response)
    assert np.array_equal(u, [[1.0, 2.0], [3.0, 4.0], [-2.0, -4.0]])
    # a late step reaches no earlier clock, and the lags are not swapped
    u = tia.linear_input([0.0, 1.0], response[::-1])
    assert np.array_equal(u, [[0.0, 0.0], [3.0, 4.0]])


def test_step_response_of_a_known_run():
    period = tia.PERIOD_S
    time = np.linspace(0, 20 * period, 20001)
    moment = 3 * period
    u = np.where(time > moment, 2e-6 * 1e3 * np.exp(-(time - moment) / 400e-9), 0.0)
    response = tia.step_response(time, u, moment, 2e-6)
    expected = 1e3 * np.exp(-(np.arange(tia.RESPONSE_PERIODS)[:, None] + tia.PHASES[None, :]) * period / 400e-9)
    expected[0, 0] = 0.0
    assert np.allclose(response[:, 1:], expected[:, 1:], rtol=1e-3)
    with pytest.raises(ValueError):
        tia.step_response(time, u, 15 * period, 2e-6)
    with pytest.raises(ValueError):
        tia.step_response(time, u, moment, 0.0)


def test_output_error_of_a_held_step():
    # u = 0.05 V for RESPONSE_PERIODS clocks after a step, then nothing
    response = np.full((tia.RESPONSE_PERIODS, len(tia.PHASES)), 0.05 / 1e-6)
    current = np.concatenate([np.zeros(3), np.full(40, 1e-6)])
    error = tia.output_error(current, response, LAW, chunk=7)
    held = slice(3, 3 + tia.RESPONSE_PERIODS)
    assert np.allclose(error[held], LAW.excess(0.05), rtol=1e-12)
    assert np.all(error[:3] == 0) and np.allclose(error[3 + tia.RESPONSE_PERIODS:], 0)
    assert np.sum(tia.period_weights()) == pytest.approx(1.0)
    # a falling step gives the error of the other sign
    assert np.allclose(tia.output_error(-current, response, LAW)[held], -LAW.excess(0.05))


def test_cells_current_and_stretch_swing():
    levels = np.array([[-2.0, 0.0, 2.0], [-1.0, 0.1, 1.0]])
    states = np.array([[1, -1], [0, 0], [-1, 1]])
    assert np.allclose(tia.cells_current(states, levels), [1.0, 0.1, -1.0])
    with pytest.raises(ValueError):
        tia.cells_current(states[:, :1], levels)
    # a linear law: the swing is the response's own over the measured clocks
    linear = tia.Law(amplitude=1.0, width=1e3)
    response = np.zeros((tia.RESPONSE_PERIODS, len(tia.PHASES)))
    response[0, :] = 1e-3
    current = np.zeros(tia.LEAD_IN + tia.MEASURED)
    current[tia.LEAD_IN + 5:] = 2.0
    assert tia.stretch_swing(current, response, linear) == pytest.approx(2e-3, rel=1e-6)


def test_stream_stretches_are_the_code_stream_benches():
    # the codes that the code-stream bench plays for the same modulator record
    stretches = tia.stream_stretches()
    assert list(stretches["zero"][0]) == [1, -1, 1, 0, 0, 0, 1, 0, 0, 0, 2, -1, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 2, 0]
    assert list(stretches["peak"][0][:6]) == [14, 15, 13, 15, 15, 13]
    assert stretches["peak"][1].shape == (24, 16)


def expression_value(line, moment):
    text = line.split(" i = ", 1)[1]
    return eval(text, {"tanh": np.tanh, "time": moment})


def test_tia_program_and_its_sources():
    program, marks = bench.tia_program()
    stretches = tia.stream_stretches()
    for name, _ in tia.STRETCHES:
        first = marks[name]
        assert program[first - 1] == program[first] == stretches[name][0][0]
        assert program[first:first + 24] == list(stretches[name][0])
    assert program[marks["step"]] == program[marks["step"] - 1] + 1
    assert max(abs(b - a) for a, b in zip(program[:marks["law"]], program[1:marks["law"]])) <= 3
    assert program[0] == 0 and program[-1] == 0
    lines = bench.norton_sources(program, 6e-6)
    into, out = (next(line for line in lines if line.startswith(name)) for name in ("bsig_inp", "bsig_inn"))
    assert into.split(" i = ")[1] == out.split(" i = ")[1] and into.startswith("bsig_inp 0 INP")
    for clock in (marks["zero"] + 3, marks["peak"] + 7, marks["law"] + 2):
        moment = clock * tia.PERIOD_S + 0.5 * tia.PERIOD_S
        assert expression_value(into, moment) == pytest.approx(program[clock] * 3e-6, abs=1e-12)


def test_pinned_law_takes_its_width_from_the_slope_in_either_sign():
    law = tia.Law(-20e-6, 0.18, 1e-3, 2e-7)
    volts = np.linspace(-0.04, 0.04, 200)
    found = tia.fit_pinned(volts, law.current(volts), 20e-6, 5e-3)
    assert found.amplitude == pytest.approx(-20e-6)
    assert found.width == pytest.approx(0.18, rel=1e-3)
    assert found.offset_v == pytest.approx(1e-3, abs=1e-5)
    rising = tia.fit_law(volts, -law.current(volts), amplitude=20e-6)
    assert rising.amplitude == pytest.approx(20e-6)
    assert rising.width == pytest.approx(0.18, rel=1e-3)
    # twice the tail current with the same slope is twice the width
    assert tia.fit_law(volts, law.current(volts), amplitude=40e-6).width == pytest.approx(0.36, rel=2e-2)


def test_pinned_law_refuses_a_bad_amplitude_or_too_narrow_samples():
    law = tia.Law(20e-6, 0.18)
    volts = np.linspace(-0.04, 0.04, 200)
    for amplitude in (0.0, -20e-6, float("nan")):
        with pytest.raises(ValueError):
            tia.fit_law(volts, law.current(volts), amplitude=amplitude)
    narrow = np.linspace(-1e-3, 1e-3, 50)
    with pytest.raises(ValueError):
        tia.fit_law(narrow, law.current(narrow), amplitude=20e-6)
    current = law.current(volts)
    current[3] = np.inf
    with pytest.raises(ValueError):
        tia.fit_law(volts, current, amplitude=20e-6)
