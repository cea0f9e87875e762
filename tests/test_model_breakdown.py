import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import breakdown, budget, dac  # noqa: E402


def parameter_file(tmp_path):
    parameters = dac.ideal()
    levels = parameters.levels * (1 + 1e-3 * np.arange(16))[:, None]
    charges = np.tile(dac.asymmetry_charges(dac.UNIT_A, 0.02e-9), (16, 1, 1))
    data = {"levels": levels.tolist(), "charges": charges.tolist(), "bounce": (0.1 * charges[0]).tolist(),
            "transimpedance_ohm": 2.01e4, "pole_hz": 3.9e5, "frequencies": [2.0, 20e3],
            "zero_code_noise": [1e-15, 1e-15], "cell_noise": [1e-25, 1e-25], "gain_noise": [1e-14, 1e-14]}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return str(path)


def test_contributors_go_from_the_modulator_to_the_whole_model(tmp_path):
    loaded = budget.load(parameter_file(tmp_path))
    steps = breakdown.contributors(loaded)
    assert [name for name, _ in steps] == ["modulator", "zero_code_noise", "cell_noise", "levels", "charges",
                                           "bounce"]
    first, last = steps[0][1], steps[-1][1]
    assert first.zero_code_noise.band_power() == 0 and np.all(first.charges == 0)
    assert last.transimpedance_ohm == 2.01e4 and last.pole_hz == 3.9e5
    for name in ("levels", "charges", "bounce"):
        assert np.array_equal(getattr(last, name), getattr(loaded, name))
    # the zero-code noise alone is added at the second step, and nothing else
    assert steps[1][1].zero_code_noise is loaded.zero_code_noise and steps[1][1].cell_noise is first.cell_noise
    assert dac.dr_db(first, periods=16) == pytest.approx(dac.dr_db(dac.ideal(), periods=16), abs=1e-9)


def test_breakdown_prints_every_step(tmp_path, capsys):
    assert breakdown.main([parameter_file(tmp_path), "--periods", "8"]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert sum(line.startswith("dr_") for line in printed) == 6
    with pytest.raises(SystemExit):
        breakdown.main([parameter_file(tmp_path), "--periods", "2"])
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(ValueError):
        breakdown.main([str(tmp_path / "broken.json")])
