import os
import re
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import array_layout  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def fet_cell(shapes, name="fet"):
    cell = gdstk.Cell(name)
    for x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=68, datatype=20))
    return cell


# two fingers: ring side on the left, three strips, two gate pads above them
RING = (-3.0, -5.0, -2.8, 5.0)
STRIPS = [(-2.4, -4.0, -2.2, 4.0), (-0.1, -4.0, 0.1, 4.0), (2.2, -4.0, 2.4, 4.0)]
GATES = [(-2.0, 4.2, -0.3, 4.4), (0.3, 4.2, 2.0, 4.4)]


def test_fet_terminals_known_answer():
    fet = array_layout.fet_terminals(fet_cell([RING] + STRIPS + GATES))
    assert fet["ring_x"] == pytest.approx(-2.9)
    assert [x for x, _, _ in fet["strips"]] == pytest.approx([-2.3, 0.0, 2.3])
    assert fet["strips"][0][1:] == pytest.approx((-4.0, 4.0))
    assert len(fet["gates"]) == 2


def test_fet_terminals_in_any_order():
    forward = array_layout.fet_terminals(fet_cell([RING] + STRIPS + GATES))
    backward = array_layout.fet_terminals(fet_cell(GATES[::-1] + STRIPS[::-1] + [RING]))
    assert forward["strips"] == backward["strips"]
    assert forward["ring_x"] == backward["ring_x"]
    mirrored = array_layout.fet_terminals(fet_cell([(2.8, -5.0, 3.0, 5.0)] + STRIPS + GATES))
    assert mirrored["ring_x"] == pytest.approx(2.9)


@pytest.mark.parametrize(
    "shapes",
    [
        [],
        [RING] + STRIPS,
        [RING] + STRIPS[:2] + GATES,
        [RING] + STRIPS + [(-2.0, -4.4, -0.3, -4.2), (0.3, -4.4, 2.0, -4.2)],
    ],
)
def test_fet_terminals_garbled(shapes):
    with pytest.raises(ValueError):
        array_layout.fet_terminals(fet_cell(shapes))


def test_non_rectangle_refused():
    cell = fet_cell([RING] + STRIPS + GATES)
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (0, 1)], layer=68, datatype=20))
    with pytest.raises(ValueError):
        array_layout.fet_terminals(cell)


def test_resistor_ends():
    upper, lower = (-0.6, 92.0, 0.6, 94.0), (-0.6, -94.0, 0.6, -92.0)
    ends = array_layout.resistor_ends(fet_cell([upper, lower]))
    assert [y for _, y, _, _ in ends] == pytest.approx([-93.0, 93.0])
    with pytest.raises(ValueError):
        array_layout.resistor_ends(fet_cell([upper, lower, (2, 0, 3, 1)]))
    with pytest.raises(ValueError):
        array_layout.resistor_ends(fet_cell([upper]))


def test_guard_x_halfway():
    assert array_layout.guard_x(5.205, 12.295, 1.79) == pytest.approx(8.75)
    assert array_layout.guard_x(0.0, 10.0, 1.0) == pytest.approx(5.0)
    assert array_layout.guard_x(-4.0, 2.0, 1.0) == pytest.approx(-1.0)


def test_guard_x_keeps_poly_clearance():
    # 2 x (1.0 + 0.48) = 2.96 um is the least that fits
    assert array_layout.guard_x(0.0, 2.96, 1.0) == pytest.approx(1.48)
    with pytest.raises(ValueError):
        array_layout.guard_x(0.0, 2.95, 1.0)
    with pytest.raises(ValueError):
        array_layout.guard_x(12.295, 5.205, 1.0)


def test_box_snaps_and_refuses_empty():
    cell = gdstk.Cell("boxes")
    array_layout.box(cell, array_layout.MET1, 0.0012, 0.0, 1.0031, 0.5)
    (x0, _), (x1, _) = cell.polygons[0].bounding_box()
    assert (x0, x1) == pytest.approx((0.0, 1.005))
    with pytest.raises(ValueError):
        array_layout.box(cell, array_layout.MET1, 0.0, 0.0, 0.001, 1.0)


def test_wire_is_straight():
    cell = gdstk.Cell("wires")
    array_layout.wire(cell, array_layout.MET2, 0.0, 1.0, 2.0, 1.0, width=0.3)
    (x0, y0), (x1, y1) = cell.polygons[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.15, 0.85, 2.15, 1.15))
    with pytest.raises(ValueError):
        array_layout.wire(cell, array_layout.MET2, 0.0, 0.0, 1.0, 1.0)


def test_ports_in_schematic_order():
    with open(os.path.join(ROOT, "spice", "dac_array.sp")) as handle:
        text = handle.read()
    header = re.search(r"^\.subckt dac_array(.*?)^\+ rdeg_scale", text, re.M | re.S).group(1)
    ports = header.replace("+", " ").split()
    assert ports == array_layout.PORTS
