import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import selector_bench  # noqa: E402
import selector_vectors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# log reading

def test_counts_from_both_logs():
    assert selector_bench.figures(case("selector_tb_log.txt"), ["failures", "checked"]) == {
        "failures": 217, "checked": 13770}
    assert selector_bench.figures(case("selector_reset_log.txt"), ["checks", "failures", "unknown_outputs"]) == {
        "checks": 28, "failures": 8, "unknown_outputs": 1465}


def test_cut_short_log_fails():
    with pytest.raises(selector_bench.BenchError, match="unknown_outputs"):
        selector_bench.figures(case("selector_reset_cut.txt"), ["checks", "failures", "unknown_outputs"])


def test_garbled_or_repeated_count_fails():
    with pytest.raises(selector_bench.BenchError, match="not a count"):
        selector_bench.figures(case("selector_tb_garbled.txt"), ["failures", "checked"])
    with pytest.raises(selector_bench.BenchError, match="twice"):
        selector_bench.figures(case("selector_tb_twice.txt"), ["failures", "checked"])
    with pytest.raises(selector_bench.BenchError, match="not a count"):
        selector_bench.figures("failures = -3\nchecked = 10\n", ["failures", "checked"])


def test_short_vector_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(selector_bench, "simulate", lambda *args, **kwargs: "failures = 0\nchecked = 9000\n")
    with pytest.raises(selector_bench.BenchError, match="checked 9000 of"):
        selector_bench.measure(str(tmp_path))


# vectors

def test_vector_lines_known_answer():
    assert selector_vectors.lines([3, -2, 20, -20]) == [
        "03 ffff fff8", "3e fffc ffff", "14 ffff 0000", "2c 0000 ffff"]
    with pytest.raises(ValueError):
        selector_vectors.lines([32])


def test_sequence_covers_sine_clamp_zeros_and_alternation():
    stretches = dict()
    for name, codes in selector_vectors.stretches():
        stretches.setdefault(name, []).extend(codes)
    codes = selector_vectors.codes()
    assert len(codes) >= 10000
    assert set(codes) == set(range(-32, 32))
    assert len(stretches["sine"]) == 4 * 3072
    assert max(stretches["sine"]) == 16 and min(stretches["sine"]) == -16
    assert max(stretches["clamp_high"]) == 31 and min(stretches["clamp_low"]) == -32
    assert [0] * 48 == stretches["zeros"][-48:]
    assert stretches["alternation"][:4] == [16, -16, 16, -16]


# whole runs on the RTL and on slipped copies of it

def slipped(tmp_path, old, new):
    with open(selector_bench.RTL) as handle:
        text = handle.read()
    assert text.count(old) == 1
    path = tmp_path / "selector.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def test_rtl_passes(tmp_path):
    result = selector_bench.measure(str(tmp_path))
    assert result["vector_failures"] == 0 and result["reset_failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["checked"] == len(selector_vectors.codes())


def test_clamp_slip_is_caught(tmp_path):
    rtl = slipped(tmp_path, "(CODE > 6'd16)", "(CODE > 6'd17)")
    result = selector_bench.measure(str(tmp_path), rtl)
    assert result["vector_failures"] > 100


def test_pointer_kept_over_reset_is_caught(tmp_path):
    rtl = slipped(tmp_path, "negative_pointer <= 4'd0;", "negative_pointer <= negative_pointer;")
    result = selector_bench.measure(str(tmp_path), rtl)
    assert result["reset_failures"] > 0
    assert result["unknown_outputs"] > 0


def test_synchronous_reset_is_caught(tmp_path):
    rtl = slipped(tmp_path, "@(posedge CLK or negedge RST_N)", "@(posedge CLK)")
    result = selector_bench.measure(str(tmp_path), rtl)
    assert result["unknown_outputs"] > 0
    assert result["reset_failures"] > 0


def test_output_left_out_of_the_reset_is_caught(tmp_path):
    rtl = slipped(tmp_path, "            NEG              <= 16'hffff;\n", "")
    result = selector_bench.measure(str(tmp_path), rtl)
    assert result["reset_failures"] > 0
    assert result["unknown_outputs"] > 0


def test_missing_rtl_fails(tmp_path, capsys):
    assert selector_bench.main(["--out", str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1
    assert "failures =" not in capsys.readouterr().out
