#!/usr/bin/env python3
"""Draws dac_array: 16 unit cells in one row between two dummy cells, from the kit's generated devices."""

import argparse
import sys
from pathlib import Path

import gdstk

GRID = 0.005

POLY = (66, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PSDM = (94, 20)
HVI = (75, 20)
LABEL_TYPE = 5

DEVICES = ("pm", "pc", "ps", "nm", "nc", "ns", "rd", "gsp", "gsn")

# cell frame, um
PITCH = 17.0
# At 1.0 the PMOS half's HVI came 5 nm short of the 0.7 um spacing to the previous column.
X_VDDA = 1.05
X_VSSA = 16.5
X_RP = 4.5
X_RN = 13.0
# xgsp's VSSA tie below the sink resistor's upper pad, and the gap between the two HVI boxes
GUARD_TIE_DROP = 0.45
GUARD_GAP = 1.0
# res_xhigh_po poly to diffusion or tap (poly.9)
POLY_RES_CLEARANCE = 0.48

# rails and rows, um from the bottom edge
VDDA_RAIL = (1.0, 3.0)
VSSA_RAIL = (4.0, 6.0)
RES_BOTTOM = 7.5
MAIN_TOP = 226.62
CASCODE_TOP = MAIN_TOP + 7.0 + 7.62
SWITCH_TOP = CASCODE_TOP + 16.0 + 6.62
SELECT_VIA = SWITCH_TOP + 1.0
TOP_EDGE = SWITCH_TOP + 3.34

# horizontal met3 lines: name, centre, width
LINES = (
    ("VGP", MAIN_TOP + 1.6, 0.4),
    ("VGN", MAIN_TOP + 4.6, 0.4),
    ("VCP", CASCODE_TOP + 1.6, 0.4),
    ("VCN", CASCODE_TOP + 4.1, 0.4),
    ("VSSA", CASCODE_TOP + 6.6, 1.0),
    ("INP", CASCODE_TOP + 9.1, 0.4),
    ("INN", CASCODE_TOP + 11.6, 0.4),
    ("DUMP", CASCODE_TOP + 14.1, 0.4),
)
LINE_Y = {name: y for name, y, _ in LINES if name != "VSSA"}
SHIELD_Y = CASCODE_TOP + 6.6

# switch order in each trio, left to right, and the bus each drain reaches
P_SWITCHES = (("SPP", "INP"), ("SPN", "INN"), ("SPD", "DUMP"))
N_SWITCHES = (("SNP", "INP"), ("SNN", "INN"), ("SND", "DUMP"))

CELLS = 16
PORTS = ["INP", "INN", "DUMP", "VDDA", "VSSA", "VGP", "VCP", "VGN", "VCN"] + [
    f"{name}{index}" for index in range(CELLS) for name in ("SPP", "SPN", "SPD", "SNP", "SNN", "SND")
]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID or y1 - y0 < GRID:
        raise ValueError(f"empty box on {layer} at ({x0}, {y0})")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    box(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, x, y):
    """met1 up to met3 at one point."""
    via1(cell, x, y)
    via2(cell, x, y)


def wire(cell, layer, x0, y0, x1, y1, width=0.3):
    """A straight horizontal or vertical wire between two centre points."""
    half = width / 2
    if abs(y1 - y0) < GRID:
        box(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x1 - x0) < GRID:
        box(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def rectangles(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise ValueError(f"{cell.name}: shape on {layer} at ({x0}, {y0}) is not a rectangle")
        found.append((x0, y0, x1, y1))
    return found


def fet_terminals(cell):
    """Ring side, source/drain strips and gate pads of a generated FET, from its met1."""
    shapes = rectangles(cell, MET1)
    if not shapes:
        raise ValueError(f"{cell.name}: no met1")
    ring = max(shapes, key=lambda r: r[3] - r[1])
    rest = [r for r in shapes if r != ring]
    strips = sorted((r for r in rest if r[3] - r[1] > r[2] - r[0]), key=lambda r: r[0])
    gates = sorted((r for r in rest if r[2] - r[0] > r[3] - r[1]), key=lambda r: r[0])
    if len(strips) < 2 or len(gates) != len(strips) - 1:
        raise ValueError(f"{cell.name}: {len(strips)} strips and {len(gates)} gate pads do not make a FET")
    if min(g[1] for g in gates) < max(s[3] for s in strips):
        raise ValueError(f"{cell.name}: gate pads are not above the strips")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return {
        "ring_x": (ring[0] + ring[2]) / 2,
        "strips": [((s[0] + s[2]) / 2, s[1], s[3]) for s in strips],
        "gates": gates,
        "box": (bx0, by0, bx1, by1),
    }


def resistor_ends(cell):
    """Lower and upper contact pads of a generated resistor, as centres."""
    pads = sorted(rectangles(cell, MET1), key=lambda r: r[1])
    if len(pads) != 2 or pads[0][3] >= pads[1][1]:
        raise ValueError(f"{cell.name}: expected two end pads, found {len(pads)}")
    return [((p[0] + p[2]) / 2, (p[1] + p[3]) / 2, p[1], p[3]) for p in pads]


class Placed:
    """A device placed in a cell, with its terminals moved to the cell's frame."""

    def __init__(self, cell, device, origin):
        self.x, self.y = snap(origin[0]), snap(origin[1])
        cell.add(gdstk.Reference(device["cell"], (self.x, self.y)))
        fet = device["fet"]
        self.ring_x = self.x + fet["ring_x"]
        self.strips = [(self.x + x, self.y + y0, self.y + y1) for x, y0, y1 in fet["strips"]]
        self.gates = [(self.x + g[0], self.y + g[1], self.x + g[2], self.y + g[3]) for g in fet["gates"]]

    def strip(self, index, end):
        """Via position near the bottom (end 0) or top (end 1) of a strip."""
        x, y0, y1 = self.strips[index]
        return x, (y0 + 0.3 if end == 0 else y1 - 0.3)

    def gate_bar(self, cell, left=None, right=None):
        """Joins the gate pads; returns the bar's centre height."""
        x0 = min(g[0] for g in self.gates) if left is None else left
        x1 = max(g[2] for g in self.gates) if right is None else right
        y0, y1 = self.gates[0][1], self.gates[0][3]
        box(cell, MET1, x0, y0, x1, y1)
        return (y0 + y1) / 2

    def strap(self, cell, indices, end, left=None, right=None):
        """Vias on the listed strips and a met2 strap across them."""
        points = [self.strip(index, end) for index in indices]
        for x, y in points:
            via1(cell, x, y)
        xs = [x for x, _ in points] + [v for v in (left, right) if v is not None]
        y = points[0][1]
        wire(cell, MET2, min(xs), y, max(xs), y, width=0.32)
        return y


def load_devices(folder):
    devices = {}
    for name in DEVICES:
        path = Path(folder) / f"{name}.gds"
        library = gdstk.read_gds(str(path))
        tops = library.top_level()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells")
        cell = tops[0]
        cell.name = f"dac_dev_{name}"
        device = {"cell": cell, "library": library}
        if name == "rd":
            device["ends"] = resistor_ends(cell)
        else:
            device["fet"] = fet_terminals(cell)
        devices[name] = device
    return devices


def place_row(cell, devices, name, x_ring, top, count=1, shared=True):
    """Devices of one kind side by side, top edge at `top`.

    The ring side with metal lies on `x_ring`: the left one for PMOS, the right one for NMOS.
    Shared neighbours sit on one ring side. Others abut, and their select implants are joined.
    """
    fet = devices[name]["fet"]
    bx0, _, bx1, by1 = fet["box"]
    pitch = 2 * abs(fet["ring_x"]) if shared else bx1 - bx0
    y = top - by1
    placed = []
    for index in range(count):
        if fet["ring_x"] < 0:
            x = x_ring - fet["ring_x"] + index * pitch
        else:
            x = x_ring - fet["ring_x"] - (count - 1 - index) * pitch
        placed.append(Placed(cell, devices[name], (x, y)))
    if count == 1:
        return placed[0]

    if not shared:
        rings = [p.bounding_box() for p in devices[name]["cell"].polygons if (p.layer, p.datatype) == PSDM]
        inner = min(r[0][0] for r in rings if r[0][0] > 0)
        bottom = min(r[0][1] for r in rings)
        upper = max(r[1][1] for r in rings)
        for left, right in zip(placed, placed[1:]):
            box(cell, PSDM, left.x + inner, left.y + bottom, right.x - inner, right.y + upper)
    return placed


def place_resistor(cell, devices, x):
    """A resistor with its lower edge on RES_BOTTOM; returns its end pads' centres."""
    resistor = devices["rd"]
    y = RES_BOTTOM - resistor["cell"].bounding_box()[0][1]
    cell.add(gdstk.Reference(resistor["cell"], (snap(x), snap(y))))
    return [(snap(x), snap(y + end[1])) for end in resistor["ends"]]


def guard_x(left_poly, right_poly, half_width):
    """Centre of a device reaching half_width either side, halfway between two resistor bodies."""
    if right_poly - left_poly < 2 * (half_width + POLY_RES_CLEARANCE):
        raise ValueError(f"{2 * half_width:.3f} um of device does not fit between {left_poly} and {right_poly}")
    return (left_poly + right_poly) / 2


def tie_to_ring(cell, device, indices):
    """Strips and the gate pad joined to the device's own guard-ring metal."""
    for index in indices:
        x, y0, y1 = device.strips[index]
        box(cell, MET1, x, y0, device.ring_x, y1)
    gate = device.gates[0]
    box(cell, MET1, (gate[0] + gate[2]) / 2, gate[1], device.ring_x, gate[3])


def guard_fets(cell, devices, source_top, sink_top, dummy):
    """xgsp just below the resistors' upper pads, xgsn below it, each tied to its own rail."""
    pad_bottom = source_top[1] - (devices["rd"]["ends"][1][3] - devices["rd"]["ends"][1][2]) / 2
    poly = rectangles(devices["rd"]["cell"], POLY)
    if len(poly) != 1:
        raise ValueError(f"expected one resistor poly shape, found {len(poly)}")
    poly_half = (poly[0][2] - poly[0][0]) / 2

    placed = []
    top = pad_bottom - GUARD_TIE_DROP
    for name in ("gsp", "gsn"):
        fet = devices[name]["fet"]
        bx0, by0, bx1, by1 = fet["box"]
        x = guard_x(X_RP + poly_half, X_RN - poly_half, (bx1 - bx0) / 2) - (bx0 + bx1) / 2
        if not placed:
            # drain strips level with the VSSA tie
            _, y0, y1 = fet["strips"][0]
            y = top - (y0 + y1) / 2
        else:
            y = placed[-1].y + devices["gsp"]["fet"]["box"][1] - GUARD_GAP - by1
        placed.append(Placed(cell, devices[name], (x, y)))
    gsp, gsn = placed
    if not gsp.strips[-1][0] < gsp.ring_x or not gsn.ring_x < gsn.strips[0][0]:
        raise ValueError("guard FETs need xgsp's ring metal on the right and xgsn's on the left")

    # drains: xgsp's left strip, xgsn's right one
    sp_x, sp_y0, sp_y1 = gsp.strips[0]
    sn_x, sn_y0, sn_y1 = gsn.strips[-1]
    sp_y = (sp_y0 + sp_y1) / 2
    sn_y = (sn_y0 + sn_y1) / 2

    wire(cell, MET1, gsp.ring_x, sp_y, X_VSSA, sp_y)
    wire(cell, MET1, gsn.ring_x, sn_y, X_VDDA, sn_y)
    if dummy:
        tie_to_ring(cell, gsp, [0, 1])
        tie_to_ring(cell, gsn, [0, 1])
        return
    tie_to_ring(cell, gsp, [1])
    tie_to_ring(cell, gsn, [0])

    wire(cell, MET1, sp_x, sp_y, X_RP, sp_y)
    wire(cell, MET1, X_RP, sp_y, *source_top, width=0.4)
    wire(cell, MET1, sn_x, sn_y, X_RN, sn_y)
    via1(cell, X_RN, sn_y)
    wire(cell, MET2, X_RN, sn_y, *sink_top)


def draw_column(name, devices, dummy=False):
    """One column of the row; returns the cell and the x of each select line."""
    cell = gdstk.Cell(name)
    selects = {}

    pm = place_row(cell, devices, "pm", X_VDDA, MAIN_TOP)
    pc = place_row(cell, devices, "pc", X_VDDA, CASCODE_TOP)
    ps = place_row(cell, devices, "ps", X_VDDA, SWITCH_TOP, count=3)
    nm = place_row(cell, devices, "nm", X_VSSA, MAIN_TOP)
    nc = place_row(cell, devices, "nc", X_VSSA, CASCODE_TOP)
    ns = place_row(cell, devices, "ns", X_VSSA, SWITCH_TOP, count=3, shared=False)
    rp = place_resistor(cell, devices, X_RP)
    rn = place_resistor(cell, devices, X_RN)

    # supply straps over the ring sides
    wire(cell, MET1, X_VDDA, 6.6, X_VDDA, SWITCH_TOP - 0.2, width=0.43)
    via1(cell, X_VDDA, 6.75)
    wire(cell, MET2, X_VDDA, 6.75, X_VDDA, sum(VDDA_RAIL) / 2)
    wire(cell, MET1, X_VSSA, sum(VSSA_RAIL) / 2, X_VSSA, SWITCH_TOP - 0.2, width=0.43)
    stack(cell, X_VSSA, SHIELD_Y)

    # switch trios sit closer than the HVI spacing, so one HVI covers both
    ps_box, ns_box = devices["ps"]["fet"]["box"], devices["ns"]["fet"]["box"]
    box(cell, HVI, ps[-1].x + ps_box[2], ns[0].y + ns_box[1], ns[0].x + ns_box[0], ns[0].y + ns_box[3])

    # the NMOS switches' own rings, tied under the trio
    ring_y = ns[0].y + devices["ns"]["fet"]["box"][1] + 0.35
    wire(cell, MET1, ns[0].x + devices["ns"]["fet"]["ring_x"], ring_y, X_VSSA, ring_y)

    # resistor lower ends
    via1(cell, X_RP, rp[0][1])
    wire(cell, MET2, X_RP, rp[0][1], X_RP, sum(VDDA_RAIL) / 2)
    wire(cell, MET1, X_RN, rn[0][1], X_RN, sum(VSSA_RAIL) / 2)

    guard_fets(cell, devices, rp[1], rn[1], dummy)

    if dummy:
        tie_dummy(cell, pm, pc, ps, X_VDDA, rp)
        tie_dummy(cell, nm, nc, ns, X_VSSA, rn)
        return cell, selects

    # source side
    y = pm.strap(cell, [0, 2], 0)
    via1(cell, X_RP, rp[1][1])
    wire(cell, MET2, X_RP, rp[1][1], X_RP, y)
    dp_x, dp_y = pm.strip(1, 1)
    via1(cell, dp_x, dp_y)
    y = pc.strap(cell, [0, 2, 4], 0)
    wire(cell, MET2, dp_x, dp_y, dp_x, y)
    gate_tap(cell, pm, 0, LINE_Y["VGP"])

    cp_x = ps[0].strip(0, 1)[0]
    cp_y = pc.strap(cell, [1, 3], 1, left=cp_x)
    gate_tap(cell, pc, 3, LINE_Y["VCP"])
    switches(cell, ps, P_SWITCHES, cp_x, cp_y, selects)

    # sink side
    y = nm.strap(cell, [0, 2, 4], 0)
    via1(cell, X_RN, rn[1][1])
    wire(cell, MET2, X_RN, rn[1][1], X_RN, y)
    dn_y = nm.strap(cell, [1, 3], 1)
    dn_x = nm.strip(3, 1)[0]
    y = nc.strap(cell, [0, 2], 0)
    wire(cell, MET2, dn_x, dn_y, dn_x, y)
    gate_tap(cell, nm, 0, LINE_Y["VGN"])

    cn_x, cn_y = nc.strip(1, 1)
    via1(cell, cn_x, cn_y)
    gate_tap(cell, nc, 0, LINE_Y["VCN"])
    switches(cell, ns, N_SWITCHES, cn_x, cn_y, selects)
    return cell, selects


def gate_tap(cell, device, pad, line_y):
    """Gate bar, then up in met1 to a via stack on the bias line."""
    y = device.gate_bar(cell)
    x = (device.gates[pad][0] + device.gates[pad][2]) / 2
    wire(cell, MET1, x, y, x, line_y, width=0.32)
    stack(cell, x, line_y)


def switches(cell, trio, order, source_x, source_y, selects):
    """Sources joined to the cascode drain, drains down to their buses, gates up to the top edge."""
    sources = [device.strip(0, 1) for device in trio]
    for x, y in sources:
        via1(cell, x, y)
    y = sources[0][1]
    wire(cell, MET2, sources[0][0], y, sources[-1][0], y, width=0.32)
    wire(cell, MET2, source_x, source_y, source_x, y)

    for device, (select, bus) in zip(trio, order):
        x, y = device.strip(1, 0)
        via1(cell, x, y)
        wire(cell, MET2, x, y, x, LINE_Y[bus])
        via2(cell, x, LINE_Y[bus])
        gx = (device.gates[0][0] + device.gates[0][2]) / 2
        gy = device.gate_bar(cell)
        wire(cell, MET1, gx, gy, gx, SELECT_VIA, width=0.32)
        via1(cell, gx, SELECT_VIA)
        wire(cell, MET2, gx, SELECT_VIA, gx, TOP_EDGE - 0.15)
        selects[select] = gx


def tie_dummy(cell, main, cascode, trio, x_rail, resistor):
    """Every terminal of a dummy's devices on the rail its guard rings sit on."""
    for device in (main, cascode):
        device.strap(cell, range(len(device.strips)), 0, left=x_rail, right=x_rail)
        via1(cell, x_rail, device.strip(0, 0)[1])
        device.gate_bar(cell, left=min(x_rail, device.gates[0][0]), right=max(x_rail, device.gates[-1][2]))
    y = trio[0].strip(0, 0)[1]
    for device in trio:
        for index in range(len(device.strips)):
            via1(cell, *device.strip(index, 0))
    xs = [s[0] for device in trio for s in device.strips] + [x_rail]
    wire(cell, MET2, min(xs), y, max(xs), y, width=0.32)
    via1(cell, x_rail, y)
    gates = [g for device in trio for g in device.gates]
    box(cell, MET1, min(x_rail, gates[0][0]), gates[0][1], max(x_rail, gates[-1][2]), gates[0][3])
    x, y = resistor[1]
    wire(cell, MET1, x, y, x_rail, y, width=0.5)


def draw_array(devices):
    unit, selects = draw_column("dac_array_unit", devices)
    dummy, _ = draw_column("dac_array_dummy", devices, dummy=True)
    top = gdstk.Cell("dac_array")
    columns = [dummy] + [unit] * CELLS + [dummy]
    for index, column in enumerate(columns):
        top.add(gdstk.Reference(column, (index * PITCH, 0)))
    width = len(columns) * PITCH

    for name, y, line_width in LINES:
        box(top, MET3, 0, y - line_width / 2, width, y + line_width / 2)
    box(top, MET2, 0, VDDA_RAIL[0], width, VDDA_RAIL[1])
    box(top, MET1, 0, VSSA_RAIL[0], width, VSSA_RAIL[1])

    # port labels, in the top cell
    labels = [(name, MET3, 0.5, y) for name, y, _ in LINES if name != "VSSA"]
    labels += [("VDDA", MET2, 0.5, sum(VDDA_RAIL) / 2), ("VSSA", MET1, 0.5, sum(VSSA_RAIL) / 2)]
    for index in range(CELLS):
        for select, x in selects.items():
            labels.append((f"{select}{index}", MET2, (index + 1) * PITCH + x, TOP_EDGE - 0.3))
    for text, layer, x, y in labels:
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))

    missing = sorted(set(PORTS) - {text for text, *_ in labels})
    if missing:
        raise ValueError(f"ports without a label: {missing}")
    return top


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("devices", help="folder of the generated device GDS files")
    parser.add_argument("out", help="GDS file to write")
    args = parser.parse_args(argv)

    devices = load_devices(args.devices)
    top = draw_array(devices)
    library = gdstk.Library("dac_array", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, pitch {PITCH} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
