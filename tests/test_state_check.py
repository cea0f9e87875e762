import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import state_check  # noqa: E402

WINDOWS = os.path.join(os.path.dirname(__file__), "..", "benches", "state_windows.txt")

# the stability bench at tt
BIAS = {"vdda": 4.99968, "vgp": 2.84904, "vcp": 2.50466, "vgn": 1.89039, "vcn": 2.30827,
        "vonp": 1.56694, "vonn": 3.23316, "vcm": 2.50323, "inp": 2.5007, "inn": 2.5007}


def nodes(state):
    values = dict(BIAS)
    high, low = values["vdda"], values["vonp"]
    if state == "dump":
        values.update(outp=2.5007, outn=2.5007)
        gates = {"spp": high, "spn": high, "spd": low, "snp": 0.0, "snn": 0.0, "snd": values["vonn"]}
    else:
        values.update(outp=3.5007, outn=1.5007)
        gates = {"spp": low, "spn": high, "spd": high, "snp": 0.0, "snn": values["vonn"], "snd": 0.0}
    for cell in range(16):
        for gate, volts in gates.items():
            values[f"xcore.{gate}{cell}"] = volts
    return values


def write_state(path, state, values, scope=""):
    lines = [f"state {state}"]
    for name, volts in values.items():
        wrapped = f"v({scope}{name})" if name.startswith("xcore.") else f"{scope if name != 'vdda' else ''}{name}"
        lines.append(f"{wrapped} = {volts:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_known_states_pass(tmp_path, capsys):
    dump = write_state(tmp_path / "state_dump.txt", "dump", nodes("dump"))
    positive = write_state(tmp_path / "state_positive.txt", "positive", nodes("positive"))
    assert state_check.main([WINDOWS, dump, positive]) == 0
    assert "2 operating points, 0 outside" in capsys.readouterr().out


def test_scope_of_a_wrapped_top(tmp_path):
    # the noise bench dumps xdut.vgp and v(xdut.xcore.spp0)
    dump = write_state(tmp_path / "state.txt", "dump", nodes("dump"), scope="xdut.")
    assert state_check.main([WINDOWS, dump, "--scope", "xdut."]) == 0
    with pytest.raises(ValueError, match="missing"):
        state_check.main([WINDOWS, dump])


@pytest.mark.parametrize("node, volts", [
    ("vonn", 4.99968), ("vonp", 0.0), ("vgn", 4.99968), ("vgn", 0.0), ("vgp", 4.99968), ("vcp", -1.14),
    ("vcm", 0.515 * 4.99968), ("vcm", 0.485 * 4.99968), ("inp", 2.6), ("outn", 2.44),
    ("xcore.spd3", 4.99968), ("xcore.snd15", 0.0), ("xcore.spp0", 1.56694), ("xcore.snn7", 3.23316),
])
def test_each_kind_of_miss_fails(tmp_path, capsys, node, volts):
    values = nodes("dump")
    values[node] = volts
    path = write_state(tmp_path / "state.txt", "dump", values)
    assert state_check.main([WINDOWS, path]) == 1
    assert f"{node} = " in capsys.readouterr().out


def test_windows_are_tight_enough(tmp_path):
    # 1 % of mid-supply and 40 mV from VCM still pass
    values = nodes("dump")
    values.update(vcm=0.505 * 4.99968, outp=2.50323 + 0.04)
    assert state_check.main([WINDOWS, write_state(tmp_path / "state.txt", "dump", values)]) == 0


@pytest.mark.parametrize("outp, outn", [(2.5007, 2.5007), (1.5007, 3.5007), (3.0007, 2.0007)])
def test_positive_output_half_swapped_or_missing(tmp_path, outp, outn):
    values = nodes("positive")
    values.update(outp=outp, outn=outn)
    assert state_check.main([WINDOWS, write_state(tmp_path / "state.txt", "positive", values)]) == 1


def test_cells_in_the_other_state_fail(tmp_path):
    assert state_check.main([WINDOWS, write_state(tmp_path / "a.txt", "positive", nodes("dump"))]) == 1
    assert state_check.main([WINDOWS, write_state(tmp_path / "b.txt", "dump", nodes("positive"))]) == 1


def test_a_bad_operating_point_fails_in_either_order(tmp_path):
    good = write_state(tmp_path / "good.txt", "dump", nodes("dump"))
    railed = nodes("dump")
    railed["vonn"] = railed["vdda"]
    bad = write_state(tmp_path / "bad.txt", "dump", railed)
    assert state_check.main([WINDOWS, good, bad]) == 1
    assert state_check.main([WINDOWS, bad, good]) == 1


def test_transient_fallback_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
                   "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
                   "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
                   "Note: Starting source stepping\nWarning: source stepping failed\n"
                   "Note: Transient op started\nNote: Transient op finished successfully\n"
                   "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    good = write_state(tmp_path / "good.txt", "dump", nodes("dump"))
    assert state_check.main([WINDOWS, good, "--log", str(log)]) == 1
    out = capsys.readouterr().out
    assert "in the log: 3, 1 through gmin or source stepping, 1 through the transient fallback" in out
    railed = nodes("dump")
    railed["vonp"] = 0.0
    bad = write_state(tmp_path / "bad.txt", "dump", railed)
    assert state_check.main([WINDOWS, bad, "--log", str(log)]) == 1
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert state_check.main([WINDOWS, good, "--log", str(log)]) == 0
    assert "in the log: 1, 0 through gmin or source stepping, 0 through" in capsys.readouterr().out
    log.write_text("Note: no analysis here\n")
    assert state_check.main([WINDOWS, good, "--log", str(log)]) == 1


@pytest.mark.parametrize("text", [
    "",
    "vgp = 2.8\n",
    "state any\nvgp = 2.8\n",
    "state unknown\nvgp = 2.8\n",
    "state dump\nvgp 2.8\n",
    "state dump\nvgp = abc\n",
    "state dump\nvgp = 2.8\nvgp = 2.9\n",
    "state dump\n = 2.8\n",
])
def test_garbled_state_file(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        state_check.read_state(str(path))


def test_missing_node_or_file(tmp_path):
    values = nodes("dump")
    del values["xcore.snd9"]
    with pytest.raises(ValueError, match="snd9"):
        state_check.main([WINDOWS, write_state(tmp_path / "state.txt", "dump", values)])
    with pytest.raises(OSError):
        state_check.main([WINDOWS, str(tmp_path / "none.txt")])
    with pytest.raises(OSError):
        state_check.main([WINDOWS, write_state(tmp_path / "ok.txt", "dump", nodes("dump")),
                          "--log", str(tmp_path / "none.log")])


@pytest.mark.parametrize("line", [
    "any vgp 0.5\n",
    "sometimes vgp 0.5 4.5\n",
    "any vgp 0.5 vdda**2\n",
    "any vgp 0.5 __import__('os')\n",
    "any vgp 0.5 vdda-\n",
    "any vgp 0.5 max(vdda,1)\n",
])
def test_garbled_windows(tmp_path, line):
    path = tmp_path / "windows.txt"
    path.write_text("# header\n" + line)
    with pytest.raises(ValueError):
        state_check.read_windows(str(path))


def test_cell_lines_expand():
    windows = state_check.read_windows(WINDOWS)
    labels = [label for _, label, *_ in windows]
    assert "xcore.snd15" in labels and "xcore.spp0" in labels
    assert not any("{cell}" in label for label in labels)


def test_exit_code_and_message(tmp_path):
    railed = nodes("dump")
    railed["vgn"] = 0.0
    path = write_state(tmp_path / "state.txt", "dump", railed)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "state_check.py"), WINDOWS, path],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "vgn = 0" in result.stdout
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "state_check.py"), WINDOWS,
                             str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "state_check:" in result.stderr


def test_mixed_state_checks_bias_and_output_common_mode(tmp_path):
    # code +14 near the sine's peak: outputs 1.75 V apart, gates in both states, so only
    # the any lines and the output common mode apply
    values = dict(BIAS)
    values.update(outp=2.5007 + 0.875, outn=2.5007 - 0.875)
    assert state_check.main([WINDOWS, write_state(tmp_path / "a.txt", "mixed", values)]) == 0
    values.update(outp=2.5007 + 0.875 + 0.12)
    assert state_check.main([WINDOWS, write_state(tmp_path / "b.txt", "mixed", values)]) == 1
    values = dict(BIAS)
    values.update(outp=2.5007, outn=2.5007, vonn=values["vdda"])
    assert state_check.main([WINDOWS, write_state(tmp_path / "c.txt", "mixed", values)]) == 1
