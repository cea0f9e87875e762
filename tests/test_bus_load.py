import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bus_load  # noqa: E402

NETLIST = """* test netlist
.subckt other INP INN
C9 INP INN 1p
.ends other
.subckt dac_array INP INN VSSA
X1 INP g INN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
C1 INP VSSA 10f
C2 INP INN 5e-15
C3 INN
+ VSSA 0.002p
C4 a b 100f
.ends dac_array
"""


def run(tmp_path, capsys, text, nets=("INP", "INN"), subckt="dac_array"):
    path = tmp_path / "net.spice"
    path.write_text(text)
    code = bus_load.main([str(path), "--subckt", subckt, "--nets", *nets])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_known_sums(tmp_path, capsys):
    code, values = run(tmp_path, capsys, NETLIST)
    assert code == 0
    assert float(values["inp_ff"]) == pytest.approx(15.0)
    assert float(values["inn_ff"]) == pytest.approx(7.0)
    # the capacitor between the two nets counts once
    assert float(values["bus_ff"]) == pytest.approx(17.0)


def test_nets_in_either_order(tmp_path, capsys):
    _, forward = run(tmp_path, capsys, NETLIST, nets=("INP", "INN"))
    _, backward = run(tmp_path, capsys, NETLIST, nets=("INN", "INP"))
    assert forward == backward


def test_units():
    assert bus_load.farads("1.5pF") == pytest.approx(1.5e-12)
    assert bus_load.farads("120f") == pytest.approx(1.2e-13)
    assert bus_load.farads("8.192e-17") == pytest.approx(8.192e-17)


@pytest.mark.parametrize(
    "text",
    [
        "",
        NETLIST.replace("dac_array", "dac_other"),
        NETLIST.replace("10f", "ten"),
        NETLIST.replace("10f", "-10f"),
        NETLIST.replace("C2 INP INN 5e-15\n", "C2 INP INN\n"),
        ".subckt dac_array INP INN\n.ends dac_array\n",
        "+ C1 INP VSSA 1f\n",
    ],
)
def test_garbled_input_fails(tmp_path, capsys, text):
    code, _ = run(tmp_path, capsys, text)
    assert code == 1


def test_net_without_capacitance_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, NETLIST, nets=("INP", "DUMP"))
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    assert bus_load.main([str(tmp_path / "none.spice"), "--subckt", "dac_array", "--nets", "INP"]) == 1
