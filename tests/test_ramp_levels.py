import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ramp_levels  # noqa: E402

PERIOD = 325.52e-9
START = 5e-6


def staircase(tmp_path, step=0.125, offset=0.01, errors=None, sign=1.0):
    codes = np.arange(-16, 17)
    time = np.arange(0, START + (len(codes) * 8 + 4) * PERIOD, 5e-9)
    volts = np.full_like(time, offset - sign * 16 * step)
    for index, code in enumerate(codes):
        level = offset + sign * code * step + (errors or {}).get(int(code), 0.0) * step
        begin = START + index * 8 * PERIOD + 1.5 * PERIOD
        after = time >= begin
        volts[after] = level + (volts[after] - level) * np.exp(-(time[after] - begin) / 0.4e-6)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    return str(path)


def run(path, capsys):
    code = ramp_levels.main([path, "--start", str(START), "--period", str(PERIOD)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures


def test_ideal_ramp(tmp_path, capsys):
    code, figures = run(staircase(tmp_path), capsys)
    assert code == 0
    assert int(figures["levels_ok"]) == 33
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=5e-3)
    assert float(figures["lsb_mv"]) == pytest.approx(125.0, abs=0.2)


def test_half_scale_is_seen(tmp_path, capsys):
    _, figures = run(staircase(tmp_path, step=0.0625), capsys)
    assert float(figures["fullscale_v"]) == pytest.approx(1.0, abs=5e-3)


def test_one_bad_level(tmp_path, capsys):
    _, figures = run(staircase(tmp_path, errors={3: 0.3}), capsys)
    assert int(figures["levels_ok"]) == 32
    _, figures = run(staircase(tmp_path, errors={-7: -0.2}), capsys)
    assert int(figures["levels_ok"]) == 33


def test_falling_ramp_fails(tmp_path, capsys):
    _, figures = run(staircase(tmp_path, sign=-1.0), capsys)
    assert int(figures["levels_ok"]) == 0
    assert float(figures["fullscale_v"]) < 0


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


def test_longer_last_code(tmp_path, capsys):
    # the last code is held 12 clocks and reaches its level only after 9 of them
    codes = np.arange(-16, 17)
    time = np.arange(0, START + (32 * 8 + 12 + 3) * PERIOD, 5e-9)
    volts = np.full_like(time, -2.0)
    for index, code in enumerate(codes[:-1]):
        volts[time >= START + index * 8 * PERIOD + 1.5 * PERIOD] = code * 0.125
    volts[time >= START + 256 * PERIOD + 1.5 * PERIOD] = 1.0
    volts[time >= START + 265 * PERIOD] = 2.0
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    ramp_levels.main([str(path), "--start", str(START), "--period", str(PERIOD), "--latency-clocks", "1.5", "--last-clocks", "12"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["fullscale_v"]) == pytest.approx(2.0, abs=1e-3)
    ramp_levels.main([str(path), "--start", str(START), "--period", str(PERIOD), "--latency-clocks", "1.5"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["fullscale_v"]) < 1.8
