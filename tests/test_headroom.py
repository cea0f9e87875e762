import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import headroom  # noqa: E402

PMOS = "sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=25 l=2"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=1"


def cell(k, swap=False):
    """One cell of a flat extraction; swap exchanges drain and source, as Magic may write them."""
    def fet(name, drain, gate, source, model):
        return f"{name} {source} {gate} {drain} {'VDDA' if 'pfet' in model else 'VSSA'} {model}" if swap \
            else f"{name} {drain} {gate} {source} {'VDDA' if 'pfet' in model else 'VSSA'} {model}"
    return [
        f"X{k}0 xcell{k}_sp VDDA VSSA sky130_fd_pr__res_xhigh_po_1p41 l=184.10001",
        f"X{k}1 VSSA xcell{k}_sn VSSA sky130_fd_pr__res_xhigh_po_1p41 l=184.10001",
        fet(f"X{k}2", f"xcell{k}_dp", "VGP", f"xcell{k}_sp", PMOS),
        fet(f"X{k}3", f"xcell{k}_dp", "VGP", f"xcell{k}_sp", PMOS),
        fet(f"X{k}4", f"xcell{k}_cp", "VCP", f"xcell{k}_dp", PMOS),
        fet(f"X{k}5", "INP", f"SPP{k}", f"xcell{k}_cp", PMOS),
        fet(f"X{k}6", "DUMP", f"SPD{k}", f"xcell{k}_cp", PMOS),
        fet(f"X{k}7", f"xcell{k}_dn", "VGN", f"xcell{k}_sn", NMOS),
        fet(f"X{k}8", f"xcell{k}_cn", "VCN", f"xcell{k}_dn", NMOS),
        fet(f"X{k}9", "INN", f"SNN{k}", f"xcell{k}_cn", NMOS),
    ]


NETLIST = "\n".join([".subckt dac_array INP INN DUMP VDDA VSSA"] + cell(0) + cell(1, swap=True)
                    + ["X90 VSSA VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=24000", ".ends"])


def test_every_degeneration_resistor_is_lengthened_and_no_other():
    text, changed = headroom.lengthen(NETLIST, 1.1817)
    assert changed == 4
    assert text.count("l=217.5510") == 4
    assert "l=24000" in text
    assert "l=184.1" not in text


def test_a_resistor_without_length_fails():
    with pytest.raises(ValueError, match="without a length"):
        headroom.lengthen("X1 a b VSSA sky130_fd_pr__res_xhigh_po_1p41 w=1.41", 1.2)


def test_devices_are_found_by_gate_and_cell_in_either_terminal_order():
    found = headroom.cell_devices(NETLIST, 2)
    assert found[(0, "pfet", 0)] == ["x02", "x03"]
    assert found[(1, "pfet", 0)] == ["x12", "x13"]
    assert found[(1, "nfet", 2)] == ["x19"]
    assert (0, "pfet", 2) in found and found[(0, "pfet", 2)] == ["x05"]
    assert all(name != "x06" for names in found.values() for name in names)


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="no extracted device"):
        headroom.cell_devices(NETLIST, 3)


def test_margin_lines_probe_each_finger():
    lines = headroom.margin_lines(headroom.cell_devices(NETLIST, 1), "xdut.xcore.xarray")
    assert "@m.xdut.xcore.xarray.x02.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in lines
    assert "@m.xdut.xcore.xarray.x07.msky130_fd_pr__nfet_g5v0d10v5[vds]" in lines
    assert lines.count("let margin =") == 7


def test_figures_are_read_and_a_missing_one_fails():
    assert headroom.read_figure("a = 1\nvds_margin_min_v = 0.244\n", "vds_margin_min_v") == pytest.approx(0.244)
    with pytest.raises(ValueError, match="printed no"):
        headroom.read_figure("vds_margin = 0.2\n", "vds_margin_min_v")
