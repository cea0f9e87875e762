import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ramp_levels  # noqa: E402

PERIOD = 325.52e-9
START = 5e-6
CLOCKS = 4
CODES = np.arange(-16, 17)


def response(delay, taus, weights):
    """Unit step response after `delay`, a sum of exponentials whose weights add to one."""
    settled = np.ones_like(delay)
    for tau, weight in zip(taus, weights):
        settled -= weight * np.exp(-np.maximum(delay, 0) / tau)
    return np.where(delay >= 0, settled, 0.0)


def staircase(tmp_path, step=0.125, offset=0.01, errors=None, sign=1.0, taus=(0.4e-6,), weights=(1.0,),
              glitch=0.0, lead_in=-15):
    """Ramp as the bench plays it: a lead-in code, then every code for CLOCKS clocks, switching half a period
    after its sampling edge, with an optional spike on every falling edge."""
    def level(code):
        return offset + sign * code * step + (errors or {}).get(int(code), 0.0) * step

    time = np.arange(0, START + (len(CODES) * CLOCKS + 1) * PERIOD, 1e-9)
    volts = np.full_like(time, level(lead_in))
    previous = level(lead_in)
    for index, code in enumerate(CODES):
        switch = START + index * CLOCKS * PERIOD + 0.5 * PERIOD
        volts += (level(code) - previous) * response(time - switch, taus, weights)
        previous = level(code)
    falling = (time - START - 0.5 * PERIOD) % PERIOD / 5e-9
    volts += glitch * falling * np.exp(1 - falling)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    return str(path)


def run(path, capsys, *extra):
    code = ramp_levels.main([path, "--start", str(START), "--period", str(PERIOD),
                             "--clocks-per-code", str(CLOCKS), "--latency-clocks", "0.45", *extra])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures


def test_geometric_sequence_is_extrapolated_exactly():
    for ratio in (0.5, -0.4, 0.05):
        first, second, third = (1.0 + 0.3 * ratio ** k for k in range(3))
        value, ok = ramp_levels.settled(first, second, third, 1e-12, 0.8)
        assert ok
        assert value == pytest.approx(1.0, abs=1e-12)


def test_settled_guards():
    # no change at all: settled, no division
    assert ramp_levels.settled(0.7, 0.7, 0.7, 1e-9, 0.8) == (0.7, True)
    # change that has stopped shrinking, or appears from nothing, is refused
    assert ramp_levels.settled(1.0, 1.1, 1.2, 1e-9, 0.8) == (1.2, False)
    assert ramp_levels.settled(1.0, 1.0, 1.2, 1e-9, 0.8) == (1.2, False)
    assert ramp_levels.settled(1.0, 1.1, 1.19, 1e-9, 0.8) == (1.19, False)


def test_ideal_ramp(tmp_path, capsys):
    code, figures = run(staircase(tmp_path, taus=(1e-9,)), capsys)
    assert code == 0
    assert int(figures["levels_ok"]) == 33
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["lsb_mv"]) == pytest.approx(125.0, abs=0.01)
    assert float(figures["worst_inl_lsb"]) < 1e-3


def test_one_pole_lag_is_removed(tmp_path, capsys):
    # tau 1.5 periods leaves the last period about 0.1 LSB behind, and the first level (a step down from the
    # lead-in) the other way, so the raw line is off by twice that; the extrapolation is exact for one pole
    _, figures = run(staircase(tmp_path, taus=(1.5 * PERIOD,)), capsys)
    lag = 1.5 * (np.exp(-2.95 / 1.5) - np.exp(-3.95 / 1.5)) / (1 - np.exp(-4 / 1.5))
    assert float(figures["worst_lag_lsb"]) == pytest.approx(lag, abs=2e-3)
    assert float(figures["unextrapolated_inl_lsb"]) > 1.7 * lag
    assert float(figures["worst_inl_lsb"]) < 2e-3
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=1e-3)
    assert int(figures["unsettled_levels"]) == 0


def test_first_level_from_a_larger_lead_in_step(tmp_path, capsys):
    # a lead-in three codes above gives the first level three times the lag of the others, the other way
    path = staircase(tmp_path, taus=(1.5 * PERIOD,), lead_in=-13)
    _, figures = run(path, capsys)
    assert float(figures["unextrapolated_inl_lsb"]) > 0.35
    assert float(figures["worst_inl_lsb"]) < 2e-3
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=1e-3)


def test_two_pole_settling(tmp_path, capsys):
    path = staircase(tmp_path, errors={5: 0.2}, taus=(1.5 * PERIOD, 0.4 * PERIOD), weights=(0.7, 0.3))
    _, figures = run(path, capsys)
    assert float(figures["worst_lag_lsb"]) > 0.05
    assert float(figures["worst_inl_lsb"]) == pytest.approx(0.2, abs=0.01)
    assert int(figures["levels_ok"]) == 33


def test_clock_glitch_does_not_bias_the_levels(tmp_path, capsys):
    # the spike lands once in every window, so every level moves by its mean and the line with it
    path = staircase(tmp_path, taus=(1.5 * PERIOD,), glitch=0.05)
    _, figures = run(path, capsys)
    assert float(figures["worst_inl_lsb"]) < 2e-3
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=1e-3)


def test_half_scale_is_seen(tmp_path, capsys):
    _, figures = run(staircase(tmp_path, step=0.0625, taus=(1.5 * PERIOD,)), capsys)
    assert float(figures["fullscale_v"]) == pytest.approx(1.0, abs=1e-3)


def test_worst_level_in_both_orders(tmp_path, capsys):
    for errors in ({3: 0.3, -7: -0.1}, {3: 0.1, -7: -0.3}):
        _, figures = run(staircase(tmp_path, errors=errors, taus=(1.5 * PERIOD,)), capsys)
        assert int(figures["levels_ok"]) == 32
        assert float(figures["worst_inl_lsb"]) == pytest.approx(0.3, abs=5e-3)
    _, figures = run(staircase(tmp_path, errors={-7: -0.2}, taus=(1.5 * PERIOD,)), capsys)
    assert int(figures["levels_ok"]) == 33


def test_largest_lag_in_both_orders(tmp_path, capsys):
    # a three-code step into the first level, or into the last, gives that level three times the usual lag
    lag = 1.5 * (np.exp(-2.95 / 1.5) - np.exp(-3.95 / 1.5))
    _, first = run(staircase(tmp_path, taus=(1.5 * PERIOD,), lead_in=-13), capsys)
    _, last = run(staircase(tmp_path, taus=(1.5 * PERIOD,), errors={16: 2.0}), capsys)
    for figures in (first, last):
        assert float(figures["worst_lag_lsb"]) == pytest.approx(3 * lag, rel=0.05)
    # the last level two codes high: the line ends 34 codes above the first level
    assert float(last["fullscale_v"]) == pytest.approx(34 * 0.125 / 2, abs=1e-3)
    assert float(first["fullscale_v"]) == pytest.approx(2.0, abs=1e-3)


def test_falling_ramp_fails(tmp_path, capsys):
    _, figures = run(staircase(tmp_path, sign=-1.0, taus=(1.5 * PERIOD,)), capsys)
    assert int(figures["levels_ok"]) == 0
    assert float(figures["fullscale_v"]) < 0


def test_level_that_does_not_settle_is_counted_out(tmp_path, capsys):
    # tau of 20 periods: the change from period to period hardly shrinks, so nothing is extrapolated
    _, figures = run(staircase(tmp_path, taus=(20 * PERIOD,)), capsys)
    assert int(figures["unsettled_levels"]) > 0
    assert int(figures["levels_ok"]) <= 33 - int(figures["unsettled_levels"])


def test_garbled_or_short_input(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(ValueError):
        ramp_levels.read_wave(str(bad))
    with pytest.raises(OSError):
        ramp_levels.read_wave(str(tmp_path / "missing.txt"))
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([np.linspace(0, 1e-6, 50), np.zeros(50)]))
    with pytest.raises(ValueError):
        ramp_levels.main([str(short), "--start", str(START), "--period", str(PERIOD)])


def test_missing_or_garbled_file_exits_non_zero(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "ramp_levels.py")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-9 nan\n" * 20)
    for path in (str(tmp_path / "missing.txt"), str(bad)):
        done = subprocess.run([sys.executable, script, path, "--start", str(START), "--period", str(PERIOD)],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "levels_ok" not in done.stdout


def test_flat_output_is_refused(tmp_path):
    path = tmp_path / "flat.txt"
    time = np.arange(0, START + (33 * CLOCKS + 1) * PERIOD, 1e-9)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(ValueError):
        ramp_levels.main([str(path), "--start", str(START), "--period", str(PERIOD)])


def test_log_of_a_direct_operating_point_passes(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    code, figures = run(staircase(tmp_path, taus=(1e-9,)), capsys, "--log", str(log))
    assert code == 0
    assert int(figures["levels_ok"]) == 33


def test_transient_fallback_or_missing_log_is_refused(tmp_path):
    wave = staircase(tmp_path, taus=(1e-9,))
    fallback = tmp_path / "fallback.txt"
    fallback.write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
                        "Warning: source stepping failed\nNote: Transient op started\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("Circuit: ramp\n")
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "ramp_levels.py")
    for log in (fallback, empty, tmp_path / "missing.txt"):
        done = subprocess.run([sys.executable, script, wave, "--start", str(START), "--period", str(PERIOD),
                               "--log", str(log)], capture_output=True, text=True)
        assert done.returncode != 0
        assert "levels_ok" not in done.stdout
