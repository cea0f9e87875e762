import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import unit_sigma  # noqa: E402


def write(tmp_path, values, extra=""):
    path = tmp_path / "units.txt"
    path.write_text("# unit steps\n" + "".join(f"unit {i} {v}\n" for i, v in enumerate(values)) + extra)
    return str(path)


def test_known_sigma(tmp_path, capsys):
    # alternating +/-1 % around 125 mV: sample sigma is 1 % * sqrt(16/15)
    values = [0.125 * (1 + 0.01 * (-1) ** i) for i in range(16)]
    assert unit_sigma.main([write(tmp_path, values)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["unit_sigma_pct"]) == pytest.approx(np.sqrt(16 / 15), rel=1e-4)
    assert float(figures["unit_mv"]) == pytest.approx(125.0, rel=1e-6)


def test_worst_cell_in_both_orders(tmp_path):
    values = [0.125] * 16
    values[3], values[12] = 0.1275, 0.1240
    _, _, worst, error = unit_sigma.spread(unit_sigma.read_units(write(tmp_path, values), 16))
    assert worst == 3 and error > 0
    values[3], values[12] = 0.1240, 0.1275
    _, _, worst, error = unit_sigma.spread(unit_sigma.read_units(write(tmp_path, values), 16))
    assert worst == 12 and error > 0


def test_reversed_cells_fail(tmp_path):
    with pytest.raises(ValueError):
        unit_sigma.spread(unit_sigma.read_units(write(tmp_path, [-0.125] * 16), 16))


@pytest.mark.parametrize("values, extra", [
    ([0.125] * 15, ""),
    ([0.125] * 16, "unit 3 0.125\n"),
    ([0.125] * 16, "garbage line\n"),
    ([0.125] * 15 + ["nan"], ""),
])
def test_missing_or_garbled(tmp_path, values, extra):
    with pytest.raises(ValueError):
        unit_sigma.read_units(write(tmp_path, values, extra), 16)
