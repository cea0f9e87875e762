import os
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import vg_swing  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CODES = os.path.join(CASES, "stream_codes.txt")
PERIOD = vg_swing.PERIOD_S


def stream(codes, bumps, lead_in=4, points=40, gain=0.125):
    """Output following the codes and a virtual-ground wave of triangular bumps (time, volts)."""
    time = np.linspace(0, len(codes) * PERIOD, len(codes) * points + 1)
    clock = np.minimum((time / PERIOD).astype(int), len(codes) - 1)
    vout = gain * np.asarray(codes, dtype=float)[clock]
    vg = np.zeros_like(time)
    for moment, height in bumps:
        vg += height * np.clip(1 - np.abs(time - moment) / (0.2 * PERIOD), 0, None)
    return time, vg, vout


def write_stream(path, time, vg, vout, header="time vg vout"):
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vg, vout))
    path.write_text(f"{header}\n{rows}\n")
    return str(path)


def test_known_answer(tmp_path, capsys):
    first, lead_in, codes = vg_swing.read_codes(CODES, 1)
    assert (first, lead_in, len(codes)) == (3804, 4, 24)
    # +30 mV in clock 6, -12 mV in clock 15; a larger bump in the lead-in does not count
    time, vg, vout = stream(codes, [(6.5 * PERIOD, 0.030), (15.5 * PERIOD, -0.012), (1.5 * PERIOD, 0.2)])
    wave = write_stream(tmp_path / "stream.txt", time, vg, vout)
    assert vg_swing.main([wave, CODES, "--stretch", "1"]) == 0
    out = capsys.readouterr().out
    assert vg_swing.main([wave, CODES, "--stretch", "1.0"]) == 0
    assert capsys.readouterr().out == out
    assert "vg_pp_mv = 42.000" in out
    rms = float(out.split("vg_rms_mv = ")[1].split()[0])
    # each bump is a triangle 0.4 periods wide: mean square h^2 * 0.4 / 3 over its clock
    expected = np.sqrt((0.030 ** 2 + 0.012 ** 2) * 0.4 / 3 / 20) * 1e3
    assert rms == pytest.approx(expected, rel=0.01)


def test_either_order(tmp_path):
    _, lead_in, codes = vg_swing.read_codes(CODES, 0)
    results = []
    for bumps in ([(5.5 * PERIOD, 0.02), (20.5 * PERIOD, -0.05)], [(5.5 * PERIOD, -0.05), (20.5 * PERIOD, 0.02)]):
        time, vg, vout = stream(codes, bumps)
        results.append(vg_swing.swing(time, vg, vout, lead_in, codes)["pp"])
    assert results == pytest.approx([0.07, 0.07])


def test_peak_at_the_window_edges(tmp_path):
    # a bump centred on the last sample of the lead-in counts by its tail inside the window
    _, lead_in, codes = vg_swing.read_codes(CODES, 0)
    time, vg, vout = stream(codes, [(4 * PERIOD - 0.1 * PERIOD, 0.04)])
    assert vg_swing.swing(time, vg, vout, lead_in, codes)["pp"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("change", ["swapped", "shifted", "first"])
def test_output_not_playing_the_codes(change):
    _, lead_in, codes = vg_swing.read_codes(CODES, 1)
    time, vg, vout = stream(codes, [(6.5 * PERIOD, 0.03)])
    if change == "swapped":
        vout = -vout
    elif change == "shifted":
        vout = vout + 0.1
    else:
        vout = vout.copy()
        vout[0] += 0.125
    with pytest.raises(ValueError):
        vg_swing.swing(time, vg, vout, lead_in, codes)


def test_run_too_short():
    _, lead_in, codes = vg_swing.read_codes(CODES, 0)
    time, vg, vout = stream(codes, [])
    keep = time < 20 * PERIOD
    with pytest.raises(ValueError, match="outside the run"):
        vg_swing.swing(time[keep], vg[keep], vout[keep], lead_in, codes)


@pytest.mark.parametrize("text", [
    "",
    "time vg\n0 0\n1 1\n",
    "time vout vg\n" + "0 0 0\n" * 12,
    "time vg vout\n" + "".join(f"{n}e-9 0 abc\n" for n in range(12)),
    "time vg vout\n" + "".join(f"{n}e-9 0 nan\n" for n in range(12)),
    "time vg vout\n" + "".join(f"{n}e-9 0 0\n" for n in range(5)),
    "time vg vout\n" + "".join(f"{12 - n}e-9 0 0\n" for n in range(12)),
])
def test_garbled_wave(tmp_path, text):
    path = tmp_path / "stream.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        vg_swing.read_wave(str(path))


@pytest.mark.parametrize("text, stretch", [
    ("0 3076 4 1 -1 1 0 0\n", 1),
    ("0 3076 4 1 -1 1 0 0\n0 3076 4 1 -1 1 0 0\n", 0),
    ("0 3076 4 1 -1 x 0 0\n", 0),
    ("0 3076 4 1 -1 1\n", 0),
    ("0 3076 4 1 -1 1 17 0\n", 0),
    ("", 0),
])
def test_garbled_codes(tmp_path, text, stretch):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        vg_swing.read_codes(str(path), stretch)


def test_exit_code_on_missing_input(tmp_path):
    script = os.path.join(TOOLS, "vg_swing.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.txt"), CODES, "--stretch", "0"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "vg_swing:" in result.stderr
    assert "vg_pp_mv" not in result.stdout
    for stretch in ([], ["0.5"], ["x"]):
        result = subprocess.run([sys.executable, script, str(tmp_path / "none.txt"), CODES, "--stretch"] + stretch,
                                capture_output=True, text=True)
        assert result.returncode != 0
