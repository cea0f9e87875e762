import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import settle  # noqa: E402


def wave(tmp_path, tau=10e-6, final=2.0, release=60e-6, stop=260e-6, sign=1.0, first=0.0):
    time = np.linspace(first, stop, 26001)
    volts = np.where(time < release, 0.0, sign * final * (1 - np.exp(-(time - release) / tau)))
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    return str(path)


def final_file(tmp_path, text="final = 2.0\n"):
    path = tmp_path / "final.txt"
    path.write_text(text)
    return str(path)


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_settling(tmp_path, capsys):
    # 1 % of an exponential is reached after tau * ln(100)
    assert settle.main([wave(tmp_path), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"]) == 0
    values = figures(capsys)
    assert float(values["settle_us"]) == pytest.approx(60 + 10 * np.log(100), abs=0.05)
    assert values["check_in_band"] == "1"


def test_slow_settling_fails_check(tmp_path, capsys):
    settle.main([wave(tmp_path, tau=40e-6), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"])
    values = figures(capsys)
    assert values["check_in_band"] == "0"
    assert float(values["settle_us"]) >= 205


def test_wrong_sign_never_settles(tmp_path, capsys):
    settle.main([wave(tmp_path, sign=-1.0), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"])
    assert float(figures(capsys)["settle_us"]) == pytest.approx(210)


def test_final_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        settle.read_final(final_file(tmp_path, "vout = 2.0\n"))
    with pytest.raises(ValueError):
        settle.read_final(final_file(tmp_path, "final = abc\n"))
    with pytest.raises(ValueError):
        settle.read_final(final_file(tmp_path, "final = nan\n"))
    with pytest.raises(ValueError):
        settle.main([wave(tmp_path, stop=150e-6), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"])


def test_late_start_is_refused_and_a_uic_start_is_not(tmp_path, capsys):
    assert settle.main([wave(tmp_path, first=1e-10), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"]) == 0
    capsys.readouterr()
    with pytest.raises(ValueError):
        settle.main([wave(tmp_path, first=20e-6), final_file(tmp_path), "--stop", "210e-6", "--check", "205e-6"])
