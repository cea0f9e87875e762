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


def tap_cell(rings, contact=(-0.5, -0.47, 0.5, 0.47), name="diode"):
    cell = fet_cell([contact] if contact else [], name)
    for half, side in rings:
        for x0, y0, x1, y1 in (
            (-half, half - side, half, half),
            (-half, -half, half, -half + side),
            (-half, -half + side, -half + side, half - side),
            (half - side, -half + side, half, half - side),
        ):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=65, datatype=44))
    return cell


def test_diode_terminals_known_answer():
    diode = array_layout.diode_terminals(tap_cell([(1.7, 0.17), (1.01, 0.17)]))
    assert diode["centre"] == pytest.approx((0.0, 0.0))
    assert diode["side"] == pytest.approx(0.17)
    assert diode["rings"][0] == pytest.approx((-1.01, -1.01, 1.01, 1.01))
    assert diode["rings"][1] == pytest.approx((-1.7, -1.7, 1.7, 1.7))


def test_diode_rings_innermost_first_in_any_order():
    forward = array_layout.diode_terminals(tap_cell([(1.01, 0.17), (1.7, 0.17)]))
    backward = array_layout.diode_terminals(tap_cell([(1.7, 0.17), (1.01, 0.17)]))
    assert forward["rings"] == backward["rings"]
    assert forward["rings"][0][2] < forward["rings"][1][2]
    single = array_layout.diode_terminals(tap_cell([(1.01, 0.17)], contact=(0.1, -0.47, 0.7, 0.47)))
    assert single["centre"] == pytest.approx((0.4, 0.0))
    assert len(single["rings"]) == 1


def test_diode_terminals_garbled():
    with pytest.raises(ValueError):
        array_layout.diode_terminals(tap_cell([(1.01, 0.17)], contact=None))
    with pytest.raises(ValueError):
        array_layout.diode_terminals(tap_cell([]))
    with pytest.raises(ValueError):
        array_layout.diode_terminals(tap_cell([(1.01, 0.17)], contact=(0.8, -0.47, 1.5, 0.47)))
    open_ring = tap_cell([(1.01, 0.17)])
    open_ring.remove(open_ring.polygons[-1])
    with pytest.raises(ValueError):
        array_layout.diode_terminals(open_ring)
    doubled = tap_cell([(1.01, 0.17)])
    doubled.add(gdstk.rectangle((-0.3, -0.3), (0.3, 0.3), layer=68, datatype=20))
    with pytest.raises(ValueError):
        array_layout.diode_terminals(doubled)


def test_mcon_row_fits_the_side():
    cell = gdstk.Cell("row")
    array_layout.mcon_row(cell, 0.0, 2.02, 0.0)
    contacts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == array_layout.MCON]
    assert len(contacts) == 5
    assert min(c[0][0] for c in contacts) >= 0.0
    assert max(c[1][0] for c in contacts) <= 2.02
    with pytest.raises(ValueError):
        array_layout.mcon_row(gdstk.Cell("short"), 0.0, 0.1, 0.0)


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
