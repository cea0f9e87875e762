import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import ngspice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_table():
    table = ngspice.read_table(os.path.join(CASES, "model_table.txt"))
    assert sorted(table) == ["i(vcell_inp)", "time", "v(clkd)"]
    assert np.allclose(table["i(vcell_inp)"], [0, -3.125e-6, 6.25e-6])
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])


def test_garbled_tables_fail(tmp_path):
    text = case("model_table.txt")
    for broken in (text.replace("9.0000000000e-01", "9.0e-01x"),
                   text.replace(" 6.2500000000e-06", ""),
                   text.splitlines()[0] + "\n",
                   text.replace("v(clkd)", "time"),
                   text.replace("6.2500000000e-06", "nan")):
        with pytest.raises(ValueError):
            ngspice.read_table(write(tmp_path, "table.txt", broken))
    with pytest.raises(OSError):
        ngspice.read_table(str(tmp_path / "none.txt"))


def test_raw():
    names, values = ngspice.read_raw(os.path.join(CASES, "model_noise_raw.txt"))
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum"
    assert values.shape == (3, 14)
    assert np.allclose(values[:, 0], [20, 200, 2000])
    assert values[1, names.index("onoise_rloadp")] == pytest.approx(4e-8)


def test_garbled_raw_fails(tmp_path):
    text = case("model_noise_raw.txt")
    for broken in (text.replace("No. Points: 3", "No. Points: 4"),
                   text.replace("No. Variables: 14", "No. Variables: 13"),
                   text.replace("2.000000000000000e+02", "2.0e+02e"),
                   text.replace("Flags: real", "Flags: complex"),
                   text[:text.index("Values:")],
                   text.replace("4.000000000000000e-08", "nan", 1)):
        with pytest.raises(ValueError):
            ngspice.read_raw(write(tmp_path, "noise.raw", broken))


def test_printed_values():
    values = ngspice.printed("frequency = 1.0e+00\nlone_r0 = 2.7e+05\nnot a value = x\n  v(out) = -1.5\n")
    assert values == {"frequency": 1.0, "lone_r0": 2.7e5, "v(out)": -1.5}
    assert ngspice.figure(values, "lone_r0") == 2.7e5
    with pytest.raises(ValueError):
        ngspice.figure(values, "lone_r1")
    with pytest.raises(ValueError):
        ngspice.figure({"x": float("inf")}, "x")


def test_failing_run_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 dc 1\nr1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        ngspice.run(str(deck), str(tmp_path), "broken.log")
    assert (tmp_path / "broken.log").exists()
