import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import vgb_pairs  # noqa: E402

CELLS = """* stand-in devices: resistors with MOSFET terminal names
.subckt sky130_fd_pr__nfet_test d g s b w=1 l=1
r1 d s 1k
r2 g 0 1meg
r3 b 0 1meg
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 1k
.ends
.subckt sky130_fd_pr__pfet_test d g s b w=1 l=1
r1 d s 1k
r2 g 0 1meg
r3 b 0 1meg
.ends
.subckt inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_test w=1 l=0.5 $ pull-up, inline comment
xmn out in vss vss sky130_fd_pr__nfet_test
+ w=1 l=0.5
.ends
.subckt pair a b vdd vss
xload mid vss vss sky130_fd_pr__res_high_po w=1.41 l=10
xfirst a mid vdd vss inverter
xsecond mid b vdd vss inverter
.ends
"""

DECK = """probe test
vdd vdd 0 5
vin in 0 pulse(0 1.5 1n 1n 1n 5n 10n)
xdut in out vdd 0 pair
.control
set num_threads=1
tran 0.1n 20n
.endc
"""


def test_flatten_known_pairs():
    subcircuits = vgb_pairs.read_subcircuits([CELLS])
    pairs = vgb_pairs.flatten(vgb_pairs.top_instances(DECK), subcircuits)
    assert pairs == {("in", "vdd"), ("in", "0"), ("xdut.mid", "vdd"), ("xdut.mid", "0")}


def test_unknown_or_mismatched_subcircuit_fails():
    subcircuits = vgb_pairs.read_subcircuits([CELLS])
    with pytest.raises(ValueError):
        vgb_pairs.flatten(["xbad a b c missing_cell"], subcircuits)
    with pytest.raises(ValueError):
        vgb_pairs.flatten(["xbad a b pair"], subcircuits)
    with pytest.raises(ValueError):
        vgb_pairs.probe("deck.sp", set())


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probe_in_ngspice(tmp_path):
    # the gate swings 0 to 1.5 V against a 5 V n-well, so the largest |Vgb| is 5 V
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(DECK)
    out = tmp_path / "probe.inc"
    assert vgb_pairs.main([str(tmp_path / "deck.sp"), str(tmp_path / "cells.sp"), "--out", str(out)]) == 0
    deck = DECK.replace("probe test\n", "probe test\n.include cells.sp\n") + ".include probe.inc\n.end\n"
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("vgb_"))
    assert values["vgb_pairs"] == "4"
    assert float(values["vgb_max_v"]) == pytest.approx(5.0, abs=0.01)
