import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sweep_count  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return str(path)


def test_counts_each_corner_and_ignores_other_rows(tmp_path):
    path = table(tmp_path, [
        "powerup_every_sample,tt sample 1,1,,layout",
        "powerup_every_sample,tt sample 2,0,,layout",
        "powerup_every_sample,tt sample 3,1,,layout",
        "powerup_every_sample,fast_hot sample 1,1,,layout",
        "powerup_every_sample,fast_hot sample 2,1,,layout",
        "powerup_every_sample,fast_hot sample 3,1,,layout",
        "matching,\"tt, mean of 10 samples\",0.18,%,layout",
    ])
    rows = sweep_count.read_row(path, "powerup_every_sample")
    assert sweep_count.count(rows, 3, 1.0) == [("fast_hot", 3, 3), ("tt", 2, 3)]


def test_a_missing_sample_is_not_right(tmp_path):
    path = table(tmp_path, ["r,tt sample 1,1,,layout", "r,tt sample 3,1,,layout"])
    assert sweep_count.count(sweep_count.read_row(path, "r"), 3, 1.0) == [("tt", 2, 3)]


def test_an_unreadable_value_is_not_right(tmp_path):
    path = table(tmp_path, ["r,tt sample 1,nan?,,layout", "r,tt sample 2,1,,layout"])
    assert sweep_count.count(sweep_count.read_row(path, "r"), 2, 1.0) == [("tt", 1, 2)]


def test_main_fails_on_a_miss_and_passes_on_full_counts(tmp_path, capsys):
    full = table(tmp_path, ["r,tt sample 1,1,,layout", "r,tt sample 2,1,,layout"])
    assert sweep_count.main([full, "--row", "r", "--samples", "2"]) == 0
    assert "tt: 2 of 2 came up right" in capsys.readouterr().out
    assert sweep_count.main([full, "--row", "r", "--samples", "3"]) == 1


def test_main_fails_when_a_corner_has_no_samples(tmp_path, capsys):
    path = table(tmp_path, ["r,tt sample 1,1,,layout"])
    assert sweep_count.main([path, "--row", "r", "--samples", "1", "--corners", "tt", "slow_cold"]) == 1
    assert "slow_cold: no samples" in capsys.readouterr().out


def test_duplicate_sample_fails(tmp_path):
    path = table(tmp_path, ["r,tt sample 1,1,,layout", "r,tt sample 1,0,,layout"])
    with pytest.raises(ValueError, match="twice"):
        sweep_count.read_row(path, "r")


def test_garbled_place_fails(tmp_path):
    path = table(tmp_path, ["r,tt sample one,1,,layout"])
    with pytest.raises(ValueError, match="unparsed"):
        sweep_count.read_row(path, "r")


def test_missing_row_and_wrong_table_fail(tmp_path):
    path = table(tmp_path, ["other,tt sample 1,1,,layout"])
    with pytest.raises(ValueError, match="no samples"):
        sweep_count.read_row(path, "r")
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="not a values table"):
        sweep_count.read_row(str(wrong), "r")
