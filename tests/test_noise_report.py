import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_report  # noqa: E402

with open(os.path.join(os.path.dirname(__file__), "cases", "noise2_small.txt")) as _handle:
    TOTALS = _handle.read()


def write(tmp_path, text):
    path = tmp_path / "noise2.txt"
    path.write_text(text)
    return str(path)


def test_total_and_ranking(tmp_path, capsys):
    assert noise_report.main([write(tmp_path, TOTALS)]) == 0
    out = capsys.readouterr().out
    assert "vout_uvrms = 1.2150" in out
    ranked = [line.split()[1] for line in out.splitlines() if line.startswith("contributor")]
    assert ranked == ["r2:", "r1:", "m.x1.m2:"]


def test_ranking_in_other_order(tmp_path):
    swapped = TOTALS.replace("8.591233e-07", "X").replace("9.591233e-07", "8.591233e-07").replace("X", "9.591233e-07")
    ranked = noise_report.contributors(noise_report.read_totals(write(tmp_path, swapped)))
    assert [name for name, _ in ranked][:2] == ["r1", "r2"]


@pytest.mark.parametrize("value", ["-2.0e-08", "nan", "inf"])
def test_negative_or_nan_contribution_fails(tmp_path, capsys, value):
    text = TOTALS.replace("onoise_total.m.x1.m2.id = 2.9e-07", f"onoise_total.m.x1.m2.id = {value}")
    assert noise_report.main([write(tmp_path, text)]) == 1
    out = capsys.readouterr().out
    assert "vout_uvrms" not in out
    assert "bad_contributions = 1" in out


def test_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        noise_report.read_totals(write(tmp_path, "onoise_total_r1 = 1e-6\n"))
    with pytest.raises(ValueError):
        noise_report.read_totals(write(tmp_path, "onoise_total = 1e-6\nonoise_total_r1 = abc\n"))
    with pytest.raises(OSError):
        noise_report.read_totals(str(tmp_path / "none.txt"))


def test_component_needs_a_separator(tmp_path):
    # r1 has no components of its own here; r10 and r1x only share its first letters
    text = ("onoise_total = 1.0e-06\nonoise_total_r1 = 3.0e-07\nonoise_total_r10 = 5.0e-07\n"
            "onoise_total_r10_thermal = 5.0e-07\nonoise_total_r1x = 2.0e-07\n")
    ranked = noise_report.contributors(noise_report.read_totals(write(tmp_path, text)))
    assert ranked == [("r10", 5.0e-07)]
