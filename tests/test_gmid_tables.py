import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gmid_tables  # noqa: E402


def exponential_device(slope_factor=1.5, thermal=0.02585, width=10.0):
    vgs = np.linspace(0.2, 0.6, 41)
    drain = 1e-12 * width * np.exp(vgs / (slope_factor * thermal))
    gm = drain / (slope_factor * thermal)
    return vgs, drain, gm, gm / 100, np.full_like(vgs, 1e-14)


def test_weak_inversion_gm_over_id():
    vgs, drain, gm, gds, cgg = exponential_device()
    rows = gmid_tables.gmid_rows(vgs, drain, gm, gds, cgg, 4.0, 10.0, 1.0)
    expected = 1 / (1.5 * 0.02585)
    assert all(abs(row[4] - expected) < 1e-6 * expected for row in rows)
    assert all(abs(row[5] - 100) < 1e-6 for row in rows)
    assert rows[0][3] == pytest.approx(drain[0] / 10.0)


def test_width_for_known_density():
    table = [(2.0, 1.0, 0.5, 1e-8, 25.0, 100.0, 1e6),
             (2.0, 1.0, 0.7, 1e-7, 20.0, 100.0, 1e7),
             (2.0, 1.0, 0.9, 1e-6, 10.0, 100.0, 1e8)]
    assert gmid_tables.width_for(table, 2.0, 20.0, 1e-6) == pytest.approx(10.0)
    assert gmid_tables.width_for(table, 2.0, 10.0, 2e-6) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        gmid_tables.width_for(table, 2.0, 30.0, 1e-6)
    with pytest.raises(ValueError):
        gmid_tables.width_for(table, 4.0, 20.0, 1e-6)


def test_parse_delays_keeps_order_and_sign():
    text = "result tphl0 = 1.5e-10\nresult tplh0 = 2.5e-10\nresult tplh1 = 3e-10\nresult tphl1 = 4e-10\n"
    assert gmid_tables.parse_delays(text, 2) == [(1.5e-10, 2.5e-10), (4e-10, 3e-10)]


@pytest.mark.parametrize("text", [
    "result tphl0 = 1e-10\n",
    "result tphl0 = 1e-10\nresult tplh0 = -2e-10\n",
    "result tphl0 = 1e-10\nresult tplh0 = nan\n",
    "",
])
def test_parse_delays_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        gmid_tables.parse_delays(text, 1)


def test_read_sweep_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v-sweep id0\n0 1e-9\n0.1 2e-9\n0.2 3e-9\n")
    assert gmid_tables.read_sweep(str(good), ["id0"])["id0"][2] == pytest.approx(3e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text("v-sweep id0\n0 1e-9\n0.1 x\n0.2 3e-9\n")
    with pytest.raises(ValueError):
        gmid_tables.read_sweep(str(bad), ["id0"])
    with pytest.raises(ValueError):
        gmid_tables.read_sweep(str(good), ["gm0"])
    with pytest.raises(FileNotFoundError):
        gmid_tables.read_sweep(str(tmp_path / "none.txt"), ["id0"])
