import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def ramp_log(path, inl=None):
    lines = []
    for code in range(-16, 17):
        error = inl.get(code, 0.0) if inl else 0.0
        lines.append(f"code {code:+3d}: {code * 0.125:+.5f} V, lag +0.080 LSB, {error:+.3f} LSB")
    path.write_text("\n".join(lines + ["levels_ok = 33"]) + "\n")
    return path


def test_rows_follow_the_included_limits_first():
    os.chdir(ROOT)
    rows = datasheet.read_rows(CASES / "config.toml")
    assert [name for name, _, _, _ in rows] == ["noise", "thdn", "fullscale_own"]


def test_least_typical_greatest_in_either_order():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.summary(values["noise"]) == (4.07, 4.44, 5.41)
    assert datasheet.summary(list(reversed(values["noise"]))) == (4.07, 4.44, 5.41)
    least, typical, greatest = datasheet.summary(values["thdn"])
    assert (least, greatest) == (-103.0, -99.0)
    assert typical == pytest.approx(-102.0)


def test_table_takes_status_from_the_signoff_table_and_names_sources():
    os.chdir(ROOT)
    rows = datasheet.read_rows(CASES / "config.toml")
    values = datasheet.read_values(CASES / "values.csv")
    table = datasheet.read_table(CASES / "table.md")
    text = datasheet.rows_table(rows, values, table)
    noise = next(line for line in text.splitlines() if line.startswith("| Zero-code"))
    assert "| 4.07 | 4.44 | 5.41 |" in noise and "extracted array" in noise and "met on the schematic" in noise
    thdn = next(line for line in text.splitlines() if line.startswith("| THD+N"))
    assert "| model |" in thdn
    assert datasheet.unmet(table) == ["Unit output step"]


def test_a_row_missing_from_the_signoff_table_fails():
    os.chdir(ROOT)
    rows = datasheet.read_rows(CASES / "config.toml") + [("extra", "Not judged", "noise.x", False)]
    with pytest.raises(ValueError):
        datasheet.rows_table(rows, datasheet.read_values(CASES / "values.csv"),
                             datasheet.read_table(CASES / "table.md"))


def test_garbled_values_and_table_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nnoise,tt,abc,uV,layout\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    bad.write_text("name,value\nnoise,1\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text() + "| broken | line |\n")
    with pytest.raises(ValueError):
        datasheet.read_table(table)
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "missing.csv")


def test_ramp_levels_and_their_sign(tmp_path):
    levels = datasheet.read_ramp(ramp_log(tmp_path / "post.log", {-16: 0.004, 5: -0.012}))
    assert len(levels) == 33
    assert levels[0] == (-16, -2.0, 0.004)
    assert dict((code, inl) for code, _, inl in levels)[5] == -0.012


def test_a_short_ramp_fails(tmp_path):
    path = ramp_log(tmp_path / "post.log")
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(ValueError):
        datasheet.read_ramp(path)


def test_columns_reject_short_and_undefined_lines(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text(" 20 1e-7\n 25 2e-7\n")
    assert datasheet.read_columns(path) == [[20.0, 25.0], [1e-7, 2e-7]]
    path.write_text(" 20 1e-7\n 25\n")
    with pytest.raises(ValueError):
        datasheet.read_columns(path)
    path.write_text(" 20 nan\n")
    with pytest.raises(ValueError):
        datasheet.read_columns(path)
    path.write_text("")
    with pytest.raises(ValueError):
        datasheet.read_columns(path)


def test_pending_reasons_of_this_configuration_only(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nibadex:spec:thdn    best figure -84.5 dB\nother:spec:thdn   not ours\n"
                       "ibadex:spec:noise_x  two  words\nmodel    a key without a colon\n")
    reasons = datasheet.read_pending(pending, "ibadex")
    assert reasons == {"thdn": "best figure -84.5 dB", "noise_x": "two  words"}


def test_dynamic_range_from_noise_and_the_worst_sample_in_either_order():
    rows = [("tt", 4.44), ("slow_cold", 4.07), ("slow_hot", 5.41), ("fast_hot", 4.84)]
    values = {"noise": [(corner, value, "layout") for corner, value in rows],
              "dynamic_range": [(f"{corner} sample {number}", 104.0 + number, "configured")
                                for corner, _ in rows for number in (1, 2, 3)]}
    values["dynamic_range"][3] = ("slow_cold sample 1", 101.5, "configured")
    text = datasheet.dynamic_range_table(values)
    slow_hot = next(line for line in text.splitlines() if line.startswith("| slow_hot"))
    assert slow_hot == "| slow_hot | 5.41 | 108.3 | 105.0 |"
    assert "| slow_cold | 4.07 | 110.8 | 101.5 |" in text
    values["dynamic_range"].reverse()
    assert "| slow_cold | 4.07 | 110.8 | 101.5 |" in datasheet.dynamic_range_table(values)


def test_dynamic_range_missing_a_corner_fails():
    values = {"noise": [("tt", 4.44, "layout")], "dynamic_range": [("tt sample 1", 104.0, "configured")]}
    with pytest.raises(ValueError):
        datasheet.dynamic_range_table(values)
    values = {"noise": [(corner, 0.0, "layout") for corner in datasheet.CORNERS],
              "dynamic_range": [(f"{corner} sample 1", 104.0, "configured") for corner in datasheet.CORNERS]}
    with pytest.raises(ValueError):
        datasheet.dynamic_range_table(values)
