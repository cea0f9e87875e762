import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import final_value  # noqa: E402

DECK = """* divider with a transient that the second run must not repeat
vin in 0 dc 5 pwl(0 0 1u 5)
r1 in out 3k
r2 out 0 2k
.csparam gain=0.4
.control
tran 10n 1u
echo "final = 99" > final.txt
.endc
.END
"""

CONTROL = """.control
op
let final_v = v(out) / gain
echo "final = $&final_v" > final.txt
.endc
"""


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(DECK)
    return folder


def control(tmp_path, text=CONTROL):
    path = tmp_path / "final.ctl"
    path.write_text(text)
    return str(path)


def test_control_blocks_and_end_are_dropped():
    lines = final_value.netlist(DECK)
    assert lines[0].startswith("* divider")
    assert "r2 out 0 2k" in lines
    assert not any(line.strip().lower() in (".control", ".endc", ".end") or line.startswith("tran") for line in lines)


def test_broken_decks_are_refused():
    with pytest.raises(ValueError):
        final_value.netlist(DECK.replace(".END", ""))
    with pytest.raises(ValueError):
        final_value.netlist(DECK.replace(".endc", ""))
    with pytest.raises(ValueError):
        final_value.netlist(DECK.replace(".control", ""))
    with pytest.raises(ValueError):
        final_value.netlist(".param a=1\n.end\n")


def test_operating_point_of_the_netlist(tmp_path, run_dir, capsys):
    # 5 V * 2k / 5k = 2 V at the tap, divided by 0.4: 5 V, which the stripped transient's 99 would not give
    assert final_value.main([str(run_dir), control(tmp_path)]) == 0
    assert final_value.read_final(run_dir / "final.txt") == pytest.approx(5.0, rel=1e-6)
    assert capsys.readouterr().out.strip() == "final_op_fallback = 0"
    assert (run_dir / "final.sp").is_file()


def test_missing_start_up_file_fails(tmp_path, run_dir, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path)])
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path)])


def test_failing_or_silent_second_run_fails(tmp_path, run_dir):
    (run_dir / "final.txt").write_text("final = 1.0\n")
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path, ".control\nop\n.endc\n")])
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path, CONTROL.replace("v(out)", "v(nowhere)"))])
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path, CONTROL.replace("$&final_v", "abc"))])
    with pytest.raises(OSError):
        final_value.main([str(run_dir), str(tmp_path / "missing.ctl")])


def test_the_run_end_state_starts_the_operating_point(tmp_path, run_dir):
    (run_dir / "end_state.ic").write_text(".ic v(in) = 5\n.ic v(out) = 1.9\n.ic v(xr.t1) = 3\n")
    (run_dir / "run.sp").write_text(DECK.replace(".csparam", ".option klu\n.csparam"))
    assert final_value.main([str(run_dir), control(tmp_path), "--start", "end_state.ic"]) == 0
    deck = (run_dir / "final.sp").read_text()
    assert ".nodeset v(out) = 1.9" in deck
    assert "xr.t1" not in deck
    assert ".option klu" not in deck
    # a starting point only chooses where Newton begins: the answer is the divider's
    assert final_value.read_final(run_dir / "final.txt") == pytest.approx(5.0, rel=1e-6)


def test_a_garbled_end_state_fails(tmp_path, run_dir):
    (run_dir / "end_state.ic").write_text(".ic v(out) = nan\n")
    with pytest.raises(ValueError):
        final_value.main([str(run_dir), control(tmp_path), "--start", "end_state.ic"])
