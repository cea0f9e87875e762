#!/usr/bin/env python3
"""Command bench of the behavioural model: block decks at the corner, then THD+N and zero-code noise."""

import json
import math
import os
import re
import resource
import sys

# one thread for numpy's linear algebra too: the run's CPU counts every thread
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from . import blocks, dac, ngspice, resistors, spectrum, tia  # noqa: E402

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import noise_report  # noqa: E402
import state_check  # noqa: E402

PERIOD_S = 1 / dac.CLOCK_HZ
TOP = "spice/ibadex.sp"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WINDOWS = "benches/state_windows.txt"
NODESETS = "benches/noise_nodesets.inc"

# unit deck: every cell dumps, goes to +16, back to dump and to -16. The TIA slews each
# 2 V step for about 2 us, and its virtual grounds part by up to 0.9 V meanwhile, which
# squeezes the switches; each state is held 3 us and read over its last 0.38 us.
UNITS_CHANGES = ((0.1e-6, 1), (3.1e-6, 0), (6.1e-6, -1))
UNITS_STOP = 9.1e-6
UNITS_WINDOWS = {0: (10e-9, 90e-9), 1: (2.7e-6, 3.08e-6), -1: (8.7e-6, 9.08e-6)}

# select edges into the drivers' kit buffers, as the conversion bench's bridges make them
EDGE_S = 150e-12

# edge deck: the cell's state after each falling clock edge, every pair of states once
SEQUENCE = (0, 0, 1, 1, -1, -1, 0, -1, 1, 0)
CLOCK_DELAY = 100e-9
CLOCK_EDGE_S = 1e-9
SELECT_DELAY = 2e-9
# select lines of the transient decks: smooth steps of this time constant (10 to 90 % in
# 2.2 of them), which set no breakpoint; they change while CLK is high and the rings hold
SELECT_TAU_S = 0.3e-9
# time-step guide after each switching edge: two sinusoids in quadrature on 1 pF each,
# switched on by smooth windows, whose charge makes the step control take steps of 0.05
# to 0.16 ns (0.09 ns on average) from GUIDE_WINDOW[0] to GUIDE_WINDOW[1] after the edge
# without setting a breakpoint (see guide_source)
GUIDE_HZ = 1e9
GUIDE_V = 0.01
GUIDE_WINDOW = (0.3e-9, 10.5e-9)
GUIDE_TAU_S = 0.1e-9
# largest step and truncation tolerance of the transient decks: the guide sets the steps
# where the charges are made, and elsewhere the step control may take large ones
TRAN_MAX_S = 25e-9
TRAN_TRTOL = 30
GATES = ("spp", "spn", "spd", "snp", "snn", "snd")
CELLS = blocks.CELLS


def falling_edges(count):
    """Middle of each falling edge of the edge deck's clock source."""
    high = PERIOD_S / 2 - CLOCK_EDGE_S
    return [CLOCK_DELAY + CLOCK_EDGE_S + high + CLOCK_EDGE_S / 2 + number * PERIOD_S for number in range(count)]


# the last transition's charge is taken over the period after its edge; the run stops
# just after it, before the next falling edge
EDGES_STOP = falling_edges(len(SEQUENCE))[-1] + 0.97 * PERIOD_S


def absolute_includes(text, root):
    return re.sub(r"^\.include (?![/$])(\S+)", lambda match: f".include {os.path.join(root, match.group(1))}",
                  text, flags=re.M)


def pwl(points, low, high):
    """PWL text of a logic line from (time, level) changes, with EDGE_S edges."""
    text = [f"0 {{{high if points[0][1] else low}}}"]
    for moment, level in points[1:]:
        before = high if not level else low
        text.append(f"{moment:.6g} {{{before}}} {moment + EDGE_S:.6g} {{{high if level else low}}}")
    return "pwl(" + " ".join(text) + ")"


def selects(state):
    """(POS, NEG) levels of one cell in a state: +1 is POS high, -1 NEG high, dump both."""
    return {1: (1, 0), -1: (0, 1), 0: (1, 1)}[state]


def units_sources():
    lines = ["* select lines: dump, every cell at +16, dump, -16; CLK stays low, so the driver latches follow"]
    for cell in range(CELLS):
        for port, index in (("pos", 0), ("neg", 1)):
            points = [(0, selects(0)[index])]
            for moment, state in UNITS_CHANGES:
                if selects(state)[index] != points[-1][1]:
                    points.append((moment, selects(state)[index]))
            lines.append(f"v{port}{cell} {port}{cell}_in 0 dc {{vddd}} {pwl(points, '0', 'vddd')}")
            lines.append(f"r{port}{cell} {port}{cell}_in {port.upper()}{cell} 1k")
    return lines


def smooth_steps(points, tau=SELECT_TAU_S):
    """Expression of a logic line, 0 or 1, from (time, level) changes, each a tanh step
    centred at its time. A B source of it sets no breakpoint, where a PWL corner makes
    ngspice restart at first order with a step a tenth of the next interval."""
    terms = [f"{points[0][1]}"]
    for moment, level in points[1:]:
        sign = "+" if level else "-"
        terms.append(f"{sign}0.5*(1+tanh((time-{moment:.10g})/{tau:g}))")
    return "".join(terms)


def select_sources():
    """Clock and select sources of the block decks.

    The selects change just after each rising clock edge, as the selector's register does,
    with smooth steps of 2.2 SELECT_TAU_S (10 to 90 %) centred EDGE_S / 2 after that.
    """
    high = PERIOD_S / 2 - CLOCK_EDGE_S
    lines = ["* clock, 3.072 MHz, into a kit buffer",
             f"vclk clk_src 0 dc 0 pulse(0 {{vddd}} {CLOCK_DELAY:.6g} {CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} "
             f"{high:.9g} {PERIOD_S:.9g})",
             "* select lines, changed just after each rising clock edge as the selector's register does"]
    for port, index in (("pos", 0), ("neg", 1)):
        points = [(0, selects(SEQUENCE[0])[index])]
        for number, state in enumerate(SEQUENCE[1:], 1):
            level = selects(state)[index]
            if level != points[-1][1]:
                points.append((CLOCK_DELAY + number * PERIOD_S + SELECT_DELAY + EDGE_S / 2, level))
        # v({port}_off) = 1 holds the line low, for the block deck's noise run at +1
        lines += [f"b{port} {port}_src 0 v = {{vddd}}*({smooth_steps(points)})*(1-v({port}_off))",
                  f"v{port}_off {port}_off 0 dc 0"]
    return lines


def guide_windows():
    """(start, stop) of the guide after each falling edge that switches the cells."""
    edges = falling_edges(len(SEQUENCE))
    return [(edges[number] + GUIDE_WINDOW[0], edges[number] + GUIDE_WINDOW[1])
            for number in range(1, len(SEQUENCE)) if SEQUENCE[number] != SEQUENCE[number - 1]]


def guide_source():
    """Time-step guide of the transient decks.

    ngspice's own step control leaves the switching under-resolved by several percent of
    the charge. A PWL guide with a corner every 0.1 ns did resolve it, but every corner is a
    breakpoint, after which ngspice restarts at first order with a tenth of the interval, so
    it took four or five steps of 0.01 to 0.04 ns between corners. Here two sinusoids in
    quadrature, each on 1 pF and switched on by tanh windows from 0.3 to 10.5 ns after each
    switching edge (slow_hot settles to 1 % in 9.8 ns), make the truncation error control
    itself keep the step at 0.05 to 0.16 ns there, and nothing else.
    """
    window = " + ".join(f"tanh((time-{start:.10g})/{GUIDE_TAU_S:g})-tanh((time-{stop:.10g})/{GUIDE_TAU_S:g})"
                        for start, stop in guide_windows())
    lines = ["* time-step guide: two sinusoids in quadrature, each on 1 pF, in windows after the switching edges"]
    for phase in ("sin", "cos"):
        lines += [f"bguide_{phase} guide_{phase} 0 v = {GUIDE_V / 2:g}*{phase}({2 * math.pi * GUIDE_HZ:.10g}*time)"
                  f"*({window})",
                  f"cguide_{phase} guide_{phase} 0 1p",
                  f"rguide_{phase} guide_{phase} 0 1k"]
    return lines


def tran_line(stop):
    """Transient command of the edge and block decks, with its options before it."""
    return [f"option trtol={TRAN_TRTOL:g}", f"tran 10p {stop:.6g} 0 {TRAN_MAX_S:.6g}"]


def cell_sequence(cell):
    """States of a cell of the edge deck: even cells play SEQUENCE, odd ones its mirror, so
    the pairs cancel at the TIA and its virtual grounds stay still."""
    return SEQUENCE if cell % 2 == 0 else tuple(-state for state in SEQUENCE)


def edge_cells(cells=CELLS):
    """Every driver with its own select buffers and its own cell, each output through an ammeter."""
    lines = []
    for cell in range(cells):
        pos, neg = ("pos", "neg") if cell % 2 == 0 else ("neg", "pos")
        lines += [f"* cell {cell}",
                  f"xbufp{cell} {pos}_src 0 0 VDDD VDDD POS{cell} sky130_fd_sc_hd__buf_2",
                  f"xbufn{cell} {neg}_src 0 0 VDDD VDDD NEG{cell} sky130_fd_sc_hd__buf_2",
                  f"xdrv{cell} POS{cell} NEG{cell} CLKD VDDD VDDA 0 VONP VONN "
                  + " ".join(f"{gate.upper()}{cell}" for gate in GATES) + " switch_driver",
                  f"xcell{cell} cell_inp{cell} cell_inn{cell} cell_dump{cell} VDDA 0 VGP VCP VGN VCN "
                  + " ".join(f"{gate.upper()}{cell}" for gate in GATES) + " dac_cell",
                  f"vcell_inp{cell} cell_inp{cell} INP 0",
                  f"vcell_inn{cell} cell_inn{cell} INN 0",
                  f"vcell_dump{cell} cell_dump{cell} VCM 0"]
    return lines


BIAS_NODES = ("vdda", "vgp", "vcp", "vgn", "vcn", "vonp", "vonn", "vcm", "inp", "inn", "outp", "outn")


def edges_control(cells=CELLS):
    columns = ["v(clkd)"] + [f"v({node})" for node in BIAS_NODES]
    for cell in range(cells):
        columns += [f"v({gate}{cell})" for gate in GATES]
        columns += [f"i(vcell_{bus}{cell})" for bus in ("inp", "inn", "dump")]
    saves = [".save " + " ".join(columns[index:index + 8]) for index in range(0, len(columns), 8)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + tran_line(EDGES_STOP)
    for part, start in enumerate(range(0, len(columns), 40)):
        control.append(f"wrdata edges_{part}.txt " + " ".join(columns[start:start + 40]))
    return saves + control + [".endc"]


def cell_columns(table, cell):
    """One cell's columns of the edge table, under the names of a one-cell deck."""
    names = {"time": "time", "v(clkd)": "v(clkd)"}
    names.update({f"v({gate}{cell})": f"v({gate})" for gate in GATES})
    names.update({f"i(vcell_{bus}{cell})": f"i(vcell_{bus})" for bus in ("inp", "inn", "dump")})
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"the edge table has no {missing[0]}")
    return {ours: table[theirs] for theirs, ours in names.items()}


def state_nodes():
    nodes = ["vdda", "xdut.vgp", "xdut.vcp", "xdut.vgn", "xdut.vcn", "xdut.vonp", "xdut.vonn", "xdut.vcm",
             "xdut.inp", "xdut.inn", "outp", "outn"]
    for cell in range(CELLS):
        nodes += [f"xdut.xcore.{gate}{cell}" for gate in ("spp", "spn", "spd", "snp", "snn", "snd")]
    return nodes


# the TIA's bias current, through its mirror's diode, for the TIA deck
IBT_VECTOR = "@m.xdut.xtia.xamplifier.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]"


def units_control(devices):
    nodes = [f"v({node})" for node in state_nodes()]
    currents = [vector.format(top="xdut.xcore.xarray") for vector, *_ in devices] + [IBT_VECTOR]
    saves = [".save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    saves += [f".save {current}" for current in currents]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 5n {UNITS_STOP:.6g} 0 100n"]
    columns = nodes + currents
    # wrdata takes a limited line, so the columns go out in several files
    for part, start in enumerate(range(0, len(columns), 40)):
        control.append(f"wrdata units_{part}.txt " + " ".join(columns[start:start + 40]))
    return saves + control + [".endc"]


# nodesets that cost an operating point more than they save: each is held in ngspice's
# first Newton iterations by a search over every node of the circuit, and these nodes
# (resistor strings, the TIA's feedback string, the select lines and the switch gates,
# which follow their drivers) left the whole-circuit operating point at 13 or 14 iterations
CHEAP_NODES = re.compile(r"\.xr(copy|casc|bias)\.n\d+$|\.xfeedback\.fb[pn]\d+$|^(pos|neg)\d+(_in)?$"
                         r"|^xdut\.xcore\.s[pn][pnd]\d+$")


def nodeset_lines(path):
    """(node, value) of every nodeset of a nodeset file, in its order."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.nodeset v\(([^)]+)\) = (\S+)$", line.strip())
            if match:
                found.append(match.groups())
    return found


def whole_nodesets(path, least=300):
    """The noise bench's nodesets for the whole-circuit decks, without the CHEAP_NODES."""
    out = [f".nodeset v({node}) = {value}" for node, value in nodeset_lines(path) if not CHEAP_NODES.search(node)]
    if len(out) < least:
        raise ValueError(f"only {len(out)} nodesets kept from {path}")
    return out


def translated_nodesets(path, cells=1, least=50, drivers=True):
    """The noise bench's nodesets renamed for a block deck: bias_gen, the TIA, the first
    `cells` cells and drivers (unless `drivers` is false) and the shared lines keep their
    voltages. A deck of one cell names it xcell and its driver xdrv, of several xcell0 and
    xdrv0 on. The CHEAP_NODES are left out."""
    out = []
    for node, value in nodeset_lines(path):
        if CHEAP_NODES.search(node):
            continue
        cell = re.match(r"^xdut\.xcore\.xarray\.xcell(\d+)_(.+)$", node)
        driver = re.match(r"^xdut\.xcore\.xdrv(\d+)\.(\w+)$", node)
        if driver and not drivers:
            continue
        if node.startswith(("xdut.xbias.", "xdut.xtia.")):
            node = node[len("xdut."):]
        elif cell or driver:
            found = cell or driver
            if int(found.group(1)) >= cells:
                continue
            name = "xcell" if cell else "xdrv"
            node = f"{name}{found.group(1) if cells > 1 else ''}.{found.group(2)}"
        elif node.startswith("xdut.") and node.count(".") == 1:
            node = node[len("xdut."):]
        elif "." in node or re.match(r"^((pos|neg)\d+(_in)?|clk)$", node):
            continue
        out.append(f".nodeset v({node}) = {value}")
    if len(out) < least:
        raise ValueError(f"only {len(out)} nodesets translated from {path}")
    return out


def body(root, name):
    """A block deck of benches/, its relative includes made absolute."""
    with open(os.path.join(root, name)) as handle:
        return absolute_includes(handle.read(), root)


def write_deck(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    return path


def state_values(path, rename=None):
    state, values = state_check.read_state(path)
    if rename:
        values = {rename.get(name, name): value for name, value in values.items()}
    return state, values


def state_misses(windows, state, values, keep=lambda label: True):
    return state_check.check([window for window in windows if keep(window[1])], state, values)


def mirrored(name):
    """A node of the -16 state under the name of its +16 counterpart."""
    for a, b in (("outp", "outn"), ("inp", "inn"), ("spp", "spn"), ("snp", "snn")):
        if re.search(rf"(^|\.){a}\d*$", name):
            return re.sub(rf"(^|\.){a}(\d*)$", rf"\g<1>{b}\g<2>", name)
        if re.search(rf"(^|\.){b}\d*$", name):
            return re.sub(rf"(^|\.){b}(\d*)$", rf"\g<1>{a}\g<2>", name)
    return name


def table_state(table, moment, scope):
    values = {}
    for name, column in table.items():
        if name == "time" or not name.startswith("v("):
            continue
        values[state_check.node_name(name, scope)] = float(np.interp(moment, table["time"], column))
    return values


def run_lone(folder, header, lines, temperature):
    geometry_list = resistors.geometries(lines)
    deck = os.path.join(folder, "lone.sp")
    with open(deck, "w") as handle:
        handle.write(resistors.lone_deck("IBADEX model: lone kit resistors", header, geometry_list))
    readings = resistors.lone_readings(ngspice.printed(ngspice.run(deck, folder, "lone.log")),
                                       len(geometry_list), temperature)
    for geometry, (resistance, ratio), quiet in zip(geometry_list, readings, resistors.silent(readings)):
        print(f"# lone {resistors.instance_text(geometry)}: {resistance:.5g} Ohm, "
              f"noise {ratio:.4f} of 4kT/R{', 4kT/R added' if quiet else ''}")
    return {geometry: resistance for geometry, (resistance, _), quiet
            in zip(geometry_list, readings, resistors.silent(readings)) if quiet}


def run_reference(folder, root, header, netlist, windows):
    deck = write_deck(folder, "reference.sp", ["IBADEX model: zero-code noise of the transistors",
                                                f".include {header}", f".include {netlist}",
                                                f".include {os.path.join(root, TOP)}",
                                                body(root, "benches/model_reference.sp")]
                       + whole_nodesets(os.path.join(root, NODESETS)))
    ngspice.run(deck, folder, "reference.log")
    state, values = state_check.read_state(os.path.join(folder, "reference_state.txt"), "xdut.")
    misses = state_misses(windows, state, values)
    if misses:
        raise RuntimeError("reference operating point outside its windows: " + "; ".join(misses[:3]))
    totals = noise_report.read_totals(os.path.join(folder, "reference_noise.txt"))
    bad = noise_report.check(totals)
    if bad:
        raise RuntimeError(f"{len(bad)} device noise contributions of the reference are negative or not "
                           f"finite, first {bad[0]}")
    return totals["onoise_total"]


def run_units(folder, root, header, netlist, lines, windows):
    devices = blocks.switch_devices(lines)
    deck = write_deck(folder, "units.sp", ["IBADEX model: unit currents at 0, +16 and -16",
                                            f".include {header}", f".include {netlist}",
                                            f".include {os.path.join(root, TOP)}",
                                            body(root, "benches/model_units.sp")]
                      + whole_nodesets(os.path.join(root, NODESETS)) + units_sources() + units_control(devices))
    ngspice.run(deck, folder, "units.log")
    table = {}
    for part in sorted(name for name in os.listdir(folder) if re.match(r"^units_\d+\.txt$", name)):
        columns = ngspice.read_table(os.path.join(folder, part))
        if table and not np.array_equal(columns["time"], table["time"]):
            raise ValueError(f"{part} has other time points")
        table.update(columns)

    checks = {"dump": (UNITS_WINDOWS[0][1], None), "positive": (UNITS_WINDOWS[1][1], None),
              "negative": (UNITS_WINDOWS[-1][1], mirrored)}
    for state, (moment, rename) in checks.items():
        values = table_state(table, moment, "xdut.")
        if rename:
            values = {rename(name): value for name, value in values.items()}
        misses = state_misses(windows, "dump" if state == "dump" else "positive", values)
        if misses:
            raise RuntimeError(f"unit deck at {state}: " + "; ".join(misses[:3]))
    levels = blocks.cell_levels(table, devices, UNITS_WINDOWS, "xdut.xcore.xarray")
    # what the TIA deck takes from the whole circuit at code 0
    bias = table_state(table, UNITS_WINDOWS[0][1], "xdut.")
    start, stop = UNITS_WINDOWS[0]
    if IBT_VECTOR.lower() not in table:
        raise ValueError("the unit table has no TIA bias current")
    bias["ibt"] = blocks.window_mean(table["time"], table[IBT_VECTOR.lower()], start, stop)
    return levels, bias


def shadowed_netlist(folder, lines, shadows):
    """The netlist with a noisy shadow beside every silent kit resistor, for the block decks."""
    shadowed, names = resistors.add_shadows(lines, shadows)
    netlist = os.path.join(folder, "blocks_cells.spice")
    with open(netlist, "w") as handle:
        handle.write("\n".join(shadowed) + "\n")
    return netlist, len(names)


def edge_state(table, moment=CLOCK_DELAY / 2):
    """Node voltages of the edge deck before its first clock edge, each driver's gates under
    the names of the state windows."""
    values = table_state(table, moment, "")
    pattern = re.compile(rf"^({'|'.join(GATES)})(\d+)$")
    return {pattern.sub(r"xcore.\1\2", name): value for name, value in values.items()}


def run_edges(folder, root, header, netlist, windows):
    """Transition charges and edge timing of every cell, each with its own driver."""
    deck = write_deck(folder, "edges.sp", ["IBADEX model: sixteen drivers and cells switching",
                                            f".include {header}", f".include {netlist}",
                                            f".include {os.path.expandvars(KIT_CELLS)}"]
                      + translated_nodesets(os.path.join(root, NODESETS), CELLS)
                      + select_sources() + guide_source() + edge_cells()
                      + [body(root, "benches/model_edges.sp")] + edges_control())
    ngspice.run(deck, folder, "edges.log")
    table = {}
    for part in sorted((name for name in os.listdir(folder) if re.match(r"^edges_\d+\.txt$", name)),
                       key=lambda name: int(re.sub(r"\D", "", name))):
        columns = ngspice.read_table(os.path.join(folder, part))
        if table and not np.array_equal(columns["time"], table["time"]):
            raise ValueError(f"{part} has other time points")
        table.update(columns)
    misses = state_misses(windows, "dump", edge_state(table))
    if misses:
        raise RuntimeError("edge deck before its first edge: " + "; ".join(misses[:3]))

    charges, timing = [], []
    for cell in range(CELLS):
        cell_charges, _, cell_timing = blocks.transitions(cell_columns(table, cell), cell_sequence(cell),
                                                          falling_edges(len(SEQUENCE)), PERIOD_S)
        charges.append(cell_charges)
        timing.append(cell_timing)
    return np.array(charges), timing


def run_blocks(folder, root, header, netlist, windows):
    deck = write_deck(folder, "blocks.sp", ["IBADEX model: bias generator, driver, cell and TIA",
                                             f".include {header}", f".include {netlist}",
                                             f".include {os.path.expandvars(KIT_CELLS)}"]
                      # the driver's nodesets hold its latches in the dump state, which the +1
                      # state's operating points (noise and AC) then reach only by gmin stepping
                      + translated_nodesets(os.path.join(root, NODESETS), drivers=False)
                      + select_sources() + guide_source()
                      + [".control", f"set edges_stop = {EDGES_STOP:.6g}", f"set tran_max = {TRAN_MAX_S:.6g}",
                         f"set tran_trtol = {TRAN_TRTOL:g}", ".endc",
                         body(root, "benches/model_blocks.sp")])
    totals = ngspice.printed(ngspice.run(deck, folder, "blocks.log"))

    rename = {gate: f"xcore.{gate}0" for gate in ("spp", "spn", "spd", "snp", "snn", "snd")}
    steps = {}
    for state, file_name in (("dump", "blocks_state_dump.txt"), ("positive", "blocks_state_plus.txt")):
        found, values = state_values(os.path.join(folder, file_name), rename)
        if found != state:
            raise ValueError(f"{file_name} holds the {found} state")
        # one driver, and one cell at +1 is far from the +16 outputs of the positive windows
        misses = state_misses(windows, state, values,
                              lambda label: not re.search(r"xcore\.\w+([1-9]\d*)$", label)
                              and not (state == "positive" and "outp" in label))
        if misses:
            raise RuntimeError(f"block deck, {state}: " + "; ".join(misses[:3]))
        steps[state] = (values["outp"] - values["outn"],
                        values["i(vcell_inp)"] - values["i(vcell_inn)"])

    densities = {}
    for state, file_name in (("dump", "blocks_noise_dump.raw"), ("positive", "blocks_noise_plus.raw")):
        frequencies, devices, total, inputs = blocks.device_densities(*ngspice.read_raw(os.path.join(folder, file_name)))
        # ngspice's own integral over the whole sweep checks the reading and the integration
        own = ngspice.figure(totals, f"total_{state}") ** 2
        ours = spectrum.band_power(frequencies, total, (frequencies[0], frequencies[-1]))
        if abs(ours / own - 1) > 1e-3:
            raise ValueError(f"{state} noise: {ours:.5g} V^2 integrated here, {own:.5g} V^2 by ngspice")
        densities[state] = (frequencies, blocks.grouped(devices), blocks.differential_transimpedance(total, inputs))

    step_v = steps["positive"][0] - steps["dump"][0]
    transimpedance = step_v / (steps["positive"][1] - steps["dump"][1])
    frequencies, zero, cell, gain = blocks.noise_densities(densities["dump"], densities["positive"], step_v)

    ac = ngspice.read_table(os.path.join(folder, "blocks_ac.txt"))
    for name in ("frequency", "transimpedance"):
        if name not in ac:
            raise ValueError(f"the AC table has no {name}")
    pole = blocks.pole(ac["frequency"], ac["transimpedance"])
    # the same driver alone and with the other 15 drivers' and cells' currents copied in
    edges = falling_edges(len(SEQUENCE))
    alone, _, _ = blocks.transitions(ngspice.read_table(os.path.join(folder, "blocks_alone.txt")), SEQUENCE, edges,
                                     PERIOD_S)
    together, _, _ = blocks.transitions(ngspice.read_table(os.path.join(folder, "blocks_all.txt")), SEQUENCE, edges,
                                        PERIOD_S)
    return {"transimpedance": transimpedance, "pole": pole, "frequencies": frequencies, "zero": zero,
            "cell": cell, "gain": gain, "alone": alone, "together": together}


# TIA deck: clock edge k at k periods, and the cells' current steps as smooth Norton steps
# of NORTON_TAU_S (10 to 90 % in 1.1 ns) NORTON_DELAY_S after it, the drivers' delay
TIA_SETTLE = 10
NORTON_DELAY_S = 2.5e-9
NORTON_TAU_S = 0.5e-9
# codes held six clocks each at the end, so that the law's samples reach its bend
LAW_CODES = (8, -8)
TIA_MAX_S = 10e-9
PAIR_VECTOR = "@m.xtia.xamplifier.{device}.msky130_fd_pr__pfet_g5v0d10v5[id]"
BIAS_PARAMETERS = ("vcm", "vgp", "vcp", "vgn", "vcn", "vonp", "vonn", "ibt")


def tia_program():
    """Codes of the TIA deck, one a clock from edge 0, and the clock of each part's start:
    each stretch from TIA_SETTLE clocks at its first code, reached two codes a clock, a
    one-code step held RESPONSE_PERIODS clocks, and the LAW_CODES."""
    stretches = tia.stream_stretches()
    program, marks = [0], {}
    for name, _ in tia.STRETCHES:
        codes = [int(code) for code in stretches[name][0]]
        # two codes a clock towards the stretch's first code, so that the TIA never slews
        while abs(codes[0] - program[-1]) > 2:
            program.append(program[-1] + 2 * int(np.sign(codes[0] - program[-1])))
        program += [codes[0]] * TIA_SETTLE
        marks[name] = len(program) - 1
        program += codes[1:]
        if name == tia.STRETCHES[0][0]:
            program += [codes[-1]] * TIA_SETTLE
            marks["step"] = len(program)
            program += [codes[-1] + 1] * (tia.RESPONSE_PERIODS + 1)
    program += [codes[-1]] * 2
    marks["law"] = len(program)
    for code in LAW_CODES:
        program += [code] * 6
    program += [0] * 2
    return program, marks


def norton_sources(program, code_a):
    """Current sources of the TIA deck: code_a / 2 a code into INP and out of INN, so that a
    code is code_a of differential current, in smooth steps that set no breakpoint."""
    terms = [f"{program[0] * code_a / 2:.6g}"]
    for clock in range(1, len(program)):
        change = program[clock] - program[clock - 1]
        if change:
            terms.append(f"{'+' if change > 0 else '-'}{abs(change) * code_a / 2:.6g}*0.5*(1+tanh((time-"
                         f"{clock * tia.PERIOD_S + NORTON_DELAY_S:.10g})/{NORTON_TAU_S:g}))")
    current = "".join(terms)
    return ["* the cells' current steps, one code a clock period from edge k at k periods",
            f"bsig_inp 0 INP i = {current}", f"bsig_inn INN 0 i = {current}"]


def run_tia(folder, root, header, netlist, bias, code_a, windows):
    """The TIA's law and its virtual grounds' response to a step, from the TIA deck."""
    program, marks = tia_program()
    stop = len(program) * tia.PERIOD_S
    parameters = [f".param tia_{name} = {bias[name]:.9g}" for name in BIAS_PARAMETERS]
    pair = [PAIR_VECTOR.format(device=device) for device in ("xm1p", "xm1n")]
    tail = PAIR_VECTOR.format(device="xmtail")
    columns = ["v(vcm)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"] + pair + [tail]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(columns),
               f"tran 0.1n {stop:.6g} 0 {TIA_MAX_S:.6g}", "wrdata tia.txt " + " ".join(columns), ".endc"]
    deck = write_deck(folder, "tia.sp", ["IBADEX model: the TIA's large-signal law", f".include {header}",
                                          f".include {netlist}"] + parameters
                      + [body(root, "benches/model_tia.sp")] + norton_sources(program, code_a) + control)
    ngspice.run(deck, folder, "tia.log")
    table = ngspice.read_table(os.path.join(folder, "tia.txt"))
    # the operating point at code 0, against the windows that name only the TIA's nodes
    values = table_state(table, 0.5 * tia.PERIOD_S, "")
    values["vdda"] = bias["vdda"]
    misses = state_misses(windows, "dump", values,
                          lambda label: set(re.findall(r"[a-z_]\w*", label)) <= set(values))
    if misses:
        raise RuntimeError("TIA deck at code 0: " + "; ".join(misses[:3]))

    time = table["time"]
    volts = table["v(inp)"] - table["v(inn)"]
    current = table[pair[0].lower()] - table[pair[1].lower()]
    # The TIA holds its inputs far inside the pair's bend, so the law takes the
    # tail current at code 0 as its amplitude and its width from the slope.
    tail_a = float(abs(np.mean(table[tail.lower()][time < 0.5 * tia.PERIOD_S])))
    law = tia.fit_law(volts, current, amplitude=tail_a)
    u = law.linear_input(current)
    step_at = marks["step"] * tia.PERIOD_S
    response = tia.step_response(time, u, step_at, code_a)
    residual = current - law.current(volts)
    swings = {}
    for name, _ in tia.STRETCHES:
        first = marks[name]
        window = (time >= (first + tia.LEAD_IN) * tia.PERIOD_S) & (time < (first + tia.LEAD_IN + tia.MEASURED)
                                                                   * tia.PERIOD_S)
        deck_pp = float(np.ptp(volts[window]))
        played = np.array(program[first:first + tia.LEAD_IN + tia.MEASURED], dtype=float) * code_a
        swings[name] = (deck_pp, tia.stretch_swing(played, response, law))
    return {"law": law, "response": response, "swings": swings,
            "residual": float(np.sqrt(np.mean(residual ** 2)) / abs(law.amplitude))}


def main(argv=None):
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    root = os.getcwd()
    windows = state_check.read_windows(os.path.join(root, WINDOWS))
    with open(netlist) as handle:
        lines = handle.read().splitlines()

    shadows = run_lone(folder, header, lines, temperature)
    reference = run_reference(folder, root, header, netlist, windows)
    levels, bias = run_units(folder, root, header, netlist, lines, windows)
    blocks_netlist, shadow_count = shadowed_netlist(folder, lines, shadows)
    measured = run_blocks(folder, root, header, blocks_netlist, windows)
    charges, timings = run_edges(folder, root, header, blocks_netlist, windows)
    # a code is half the mean difference of a cell's +1 and -1 currents
    code_a = float(np.mean(levels[:, 2] - levels[:, 0]) / 2)
    amplifier = run_tia(folder, root, header, netlist, bias, code_a, windows)

    frequencies = measured["frequencies"]
    bounce = dac.bounce_per_cell(measured["alone"], measured["together"], CELLS)
    parameters = dac.Parameters(levels=levels, charges=charges, bounce=bounce,
                                transimpedance_ohm=measured["transimpedance"], pole_hz=measured["pole"],
                                zero_code_noise=dac.Density(frequencies, measured["zero"]),
                                cell_noise=dac.Density(frequencies, measured["cell"]),
                                gain_noise=dac.Density(frequencies, measured["gain"]),
                                tia_law=amplifier["law"], tia_response=amplifier["response"])
    model_noise = math.sqrt(parameters.zero_code_noise.band_power())
    volts = dac.record(parameters)
    thdn = spectrum.thdn_db(volts, dac.CLOCK_HZ, 1000.0)
    dynamic_range = dac.dr_db(parameters)
    frequencies_out, level = spectrum.spectrum_dbfs(volts, dac.CLOCK_HZ, 2.0)
    np.savetxt(os.path.join(folder, "spectrum.txt"), np.column_stack([frequencies_out, level]), fmt="%.6e")
    edges = blocks.worst_edge_figures(timings)
    delay, asymmetry = blocks.asymmetry(charges.mean(axis=0), dac.UNIT_A)
    own = np.array([blocks.asymmetry(cell_charges, dac.UNIT_A)[1] for cell_charges in charges])

    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump({"levels": levels.tolist(), "charges": charges.tolist(), "bounce": bounce.tolist(),
                   "transimpedance_ohm": measured["transimpedance"], "pole_hz": measured["pole"],
                   "frequencies": frequencies.tolist(), "zero_code_noise": measured["zero"].tolist(),
                   "cell_noise": measured["cell"].tolist(), "gain_noise": measured["gain"].tolist(),
                   "tia_law": vars(amplifier["law"]), "tia_response": amplifier["response"].tolist()},
                  handle, indent=1, default=float)

    # the code-stream bench's stretches through the model's own cells
    stretches = tia.stream_stretches()
    swings = {name: tia.stretch_swing(tia.cells_current(states, levels), amplifier["response"], amplifier["law"])
              for name, (_, states) in stretches.items()}

    unit = levels[:, 2] / 2
    print(f"reference_noise_uvrms = {reference * 1e6:.4f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.4f}")
    print(f"fullscale_v = {measured['transimpedance'] * levels[:, 2].sum():.5f}")
    print(f"unit_sigma_pct = {100 * unit.std(ddof=1) / unit.mean():.4f}")
    print(f"polarity_error_pct = {100 * np.max(np.abs(levels[:, 2] + levels[:, 0]) / levels[:, 2]):.4f}")
    print(f"transimpedance_kohm = {measured['transimpedance'] / 1e3:.4f}")
    print(f"tia_pole_khz = {measured['pole'] / 1e3:.2f}")
    print(f"shadow_resistors = {shadow_count}")
    print(f"driver_skew_ns = {edges['skew'] * 1e9:.4f}")
    print(f"driver_overlap_min_ns = {edges['overlap_min'] * 1e9:.4f}")
    print(f"driver_overlap_max_ns = {edges['overlap_max'] * 1e9:.4f}")
    print(f"driver_turnoff_spread_ns = {edges['turnoff_spread'] * 1e9:.4f}")
    print(f"edge_delay_ns = {delay * 1e9:.4f}")
    print(f"edge_asymmetry_iu_ns = {asymmetry * 1e9:.5f}")
    print(f"edge_asymmetry_sigma_iu_ns = {own.std(ddof=1) * 1e9:.5f}")
    print(f"edge_asymmetry_min_iu_ns = {own.min() * 1e9:.5f}")
    print(f"edge_asymmetry_max_iu_ns = {own.max() * 1e9:.5f}")
    print(f"edge_asymmetry_alone_iu_ns = {blocks.asymmetry(measured['alone'], dac.UNIT_A)[1] * 1e9:.5f}")
    print(f"edge_asymmetry_copied_iu_ns = {blocks.asymmetry(measured['together'], dac.UNIT_A)[1] * 1e9:.5f}")
    law = amplifier["law"]
    print(f"tia_law_width_mv = {law.width * 1e3:.3f}")
    print(f"tia_law_current_ua = {abs(law.amplitude) * 1e6:.3f}")
    print(f"tia_law_residual_pct = {100 * amplifier['residual']:.3f}")
    for name, _ in tia.STRETCHES:
        deck, _ = amplifier["swings"][name]
        print(f"vg_pp_mv_tia_{name} = {deck * 1e3:.2f}")
        print(f"vg_pp_mv_model_{name} = {swings[name] * 1e3:.2f}")
    print(f"vg_pp_mv_model = {max(swings.values()) * 1e3:.2f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"thdn_db = {thdn:.3f}")
    print(f"dr_db = {dynamic_range:.3f}")
    print(f"noise_error_db = {abs(20 * math.log10(model_noise / reference)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
