import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import ngspice, resistors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

NETLIST = """.subckt cell A B VSS rdeg_scale=1
xrp A s VSS sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrf s B VSS sky130_fd_pr__res_high_po w=1.41 l=16.16
m1 s A B B nmos
.ends cell
.subckt other A VSS
xr2 A n VSS sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*2}
xr3 n VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=184.1
.ends other
""".splitlines()


def test_four_kt_over_r_of_a_lone_resistor():
    # 272 kOhm at 27 C: 4kT/R = 2.0306e-26 A^2/Hz, 4kTR = 1.5022e-15 V^2/Hz
    kt4 = 4 * resistors.BOLTZMANN * 300.15
    assert kt4 / 272e3 == pytest.approx(2.0306e-26, rel=1e-4)
    values = {"lone_r0": 272e3, "onoise_r.xlone0.rbody": (kt4 * 272e3) ** 0.5}
    assert resistors.lone_readings(values, 1, 27.0)[0][1] == pytest.approx(1.0, rel=1e-9)
    # the same noise read at 125 C is 398.15 / 300.15 too little
    assert resistors.lone_readings(values, 1, 125.0)[0][1] == pytest.approx(300.15 / 398.15, rel=1e-9)


def test_lone_deck_output():
    with open(os.path.join(CASES, "model_lone.txt")) as handle:
        values = ngspice.printed(handle.read())
    readings = resistors.lone_readings(values, 2, 27.0)
    assert readings[0][0] == pytest.approx(271983.6, rel=1e-6)
    # res_xhigh_po: only its two heads make noise, about 5e-4 of 4kT/R
    assert readings[0][1] == pytest.approx(5.0023e-4, rel=1e-3)
    assert readings[1][1] == pytest.approx(1.0, rel=1e-5)
    assert resistors.silent(readings) == [True, False]


def test_half_is_not_silent():
    assert resistors.silent([(1.0, 0.4999), (1.0, 0.5), (1.0, 2.0)]) == [True, False, False]


def test_missing_or_garbled_lone_output():
    with open(os.path.join(CASES, "model_lone.txt")) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        resistors.lone_readings(ngspice.printed(text), 3, 27.0)
    with pytest.raises(ValueError):
        resistors.lone_readings(ngspice.printed(text.replace("onoise_r.xlone1", "onoise_r.xother")), 2, 27.0)
    with pytest.raises(ValueError):
        resistors.lone_readings(ngspice.printed(text.replace("lone_r1 = 3.9996517832e+03", "lone_r1 = -4e3")),
                                2, 27.0)
    values = ngspice.printed(text)
    values["onoise_r.xlone1.rhead"] = float("nan")
    with pytest.raises(ValueError):
        resistors.lone_readings(values, 2, 27.0)


def test_geometries_take_subcircuit_defaults():
    found = resistors.geometries(NETLIST)
    assert found == [("sky130_fd_pr__res_xhigh_po", ("l", 184.1), ("w", 1.41)),
                     ("sky130_fd_pr__res_high_po", ("l", 16.16), ("w", 1.41)),
                     ("sky130_fd_pr__res_xhigh_po", ("l", 368.2), ("w", 1.41)),
                     ("sky130_fd_pr__res_xhigh_po_1p41", ("l", 184.1))]
    deck = resistors.lone_deck("lone", "header.spice", found)
    assert "xlone0 n0 n1 0 sky130_fd_pr__res_xhigh_po l=184.1 w=1.41" in deck
    assert "xlone3 n3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=184.1" in deck
    assert "let lone_r3 = mag(v(n3) - 0)" in deck


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        resistors.geometries(["xr a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*scale}"])
    with pytest.raises(ValueError):
        resistors.geometries(["m1 a b c d nmos"])


def test_shadows_only_for_silent_geometries():
    found = resistors.geometries(NETLIST)
    lines, names = resistors.add_shadows(NETLIST, {found[0]: 2.72e5, found[3]: 2.7e5})
    assert sorted(names) == ["rshadow_xr3", "rshadow_xrp"]
    assert lines[lines.index("xrp A s VSS sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}") + 1] == \
        "rshadow_xrp A s 2.72e+11"
    assert lines[lines.index("xr3 n VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=184.1") + 1] == \
        "rshadow_xr3 n VSS 2.7e+11"
    assert len(lines) == len(NETLIST) + 2
