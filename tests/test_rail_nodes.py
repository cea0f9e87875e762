import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rail_nodes  # noqa: E402
from vgb_pairs import read_subcircuits  # noqa: E402

CELLS = """* a source stack and a filter, with the kit's names for the devices
.subckt stack vdd vss g out
xr vdd s vss sky130_fd_pr__res_xhigh_po w=1.41 l=184.1
xm out g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2
xload out vss vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends
.subckt top vdd vss g out filtered
xa vdd vss g out stack
xb vdd vss g out stack
xf out filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=24000
.ends
"""


def nets(text=CELLS, line="xdut vdda 0 gate out filt top"):
    return rail_nodes.xhigh_nets([line], read_subcircuits([text]))


def test_every_xhigh_net_is_found_flattened():
    assert nets() == {"vdda", "xdut.xa.s", "xdut.xb.s", "out", "filt"}


def test_below_a_drawn_subcircuit_the_names_are_flat():
    found = rail_nodes.xhigh_nets(["xdut vdda 0 gate out filt top"], read_subcircuits([CELLS]), drawn={"top"})
    assert found == {"vdda", "xdut.xa_s", "xdut.xb_s", "out", "filt"}
    deeper = CELLS + ".subckt outer vdd vss g out f\nxin vdd vss g out f top\n.ends\n"
    found = rail_nodes.xhigh_nets(["xdut vdda 0 gate out filt outer"], read_subcircuits([deeper]), drawn={"outer"})
    assert "xdut.xin_xa_s" in found


def test_the_ground_rail_is_left_out_and_high_po_nets_are_not_listed():
    found = nets()
    assert "0" not in found
    assert not any(net.endswith("load") for net in found)


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError, match="unknown subcircuit"):
        nets(line="xdut vdda 0 gate out filt nosuchtop")


def test_wrong_port_count_fails():
    with pytest.raises(ValueError, match="ports"):
        nets(line="xdut vdda 0 gate out top")


def test_no_xhigh_fails():
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        rail_nodes.check("xdut", "top", set(), "vdda")


def run_check(tmp_path, low, high):
    """A deck whose two nets ramp to the given ends, checked by the generated lines."""
    deck = f"""rail check test
vsupply vdda 0 pwl(0 0 1u 5)
va a 0 pwl(0 0 1u {low})
vb b 0 pwl(0 0 1u {high})
.control
tran 10n 2u
.endc
{rail_nodes.check("xdut", "top", {"a", "b"}, "vdda")}
.end
"""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return result.stdout + result.stderr


def excursion(log):
    for line in log.splitlines():
        if line.startswith("rail_excursion_v"):
            return float(line.split("=")[1])
    raise AssertionError("no rail_excursion_v line")


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on this machine")


@needs_ngspice
def test_nets_inside_the_rails_pass(tmp_path):
    log = run_check(tmp_path, 0.2, 4.9)
    assert excursion(log) == pytest.approx(0.0, abs=1e-6)  # both start at 0 V
    assert "rail check:" not in log


@needs_ngspice
@pytest.mark.parametrize("low, high, worst, net", [(-2.0, 4.0, 2.0, "a"), (1.0, 6.5, 1.5, "b")])
def test_a_net_past_either_rail_fails_by_its_excursion(tmp_path, low, high, worst, net):
    log = run_check(tmp_path, low, high)
    assert excursion(log) == pytest.approx(worst, abs=1e-6)
    assert f"rail check: {net} " in log
    assert "rail_check_failed" in log


@needs_ngspice
def test_the_worst_of_two_nets_is_taken_in_either_order(tmp_path):
    assert excursion(run_check(tmp_path, -0.9, 5.6)) == pytest.approx(0.9, abs=1e-6)
    assert excursion(run_check(tmp_path, -0.6, 5.9)) == pytest.approx(0.9, abs=1e-6)
