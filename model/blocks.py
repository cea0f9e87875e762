"""Model parameters from the block decks: cell levels, transition charges, edge timing and noise."""

import bisect
import re

import numpy as np

from . import resistors

CELLS = 16
SWITCH_GATE = re.compile(r"^(spp|spn|spd|snp|snn|snd)(\d+)$", re.I)
BUS_SIGN = {"inp": 1, "inn": -1, "dump": 0}
STATES = (-1, 0, 1)

# gate of the switch that carries each half of a cell in each state; PMOS gates are on when
# low, NMOS gates when high
SOURCE_GATES = {1: "spp", -1: "spn", 0: "spd"}
SINK_GATES = {1: "snn", -1: "snp", 0: "snd"}
SWITCH_NAMES = set(SOURCE_GATES.values()) | set(SINK_GATES.values())


# unit currents

def logical_lines(lines):
    """Netlist lines with '+' continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def subcircuits(lines):
    """{name: [words of each line]} of every subcircuit."""
    bodies = {}
    name = None
    for line in logical_lines(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif head == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def switch_devices(lines, array="dac_array", cell_subckt="dac_cell"):
    """(vector template, cell, bus, sign) of every switch device of the array.

    The drawn array is flat, each switch found by its gate net SPPk..SNDk and the bus at
    its drain or source. The schematic array is 16 dac_cell instances, whose tenth port
    is the cell's SPPk. The sign turns the device's drain current into the current it
    gives its bus.
    """
    bodies = subcircuits(lines)
    if array not in bodies:
        raise ValueError(f"the netlist holds no {array}")
    instances = [words for words in bodies[array] if words[0].lower().startswith("x") and len(words) > 5]
    found = []
    for words in instances:
        gate = SWITCH_GATE.match(words[2])
        if gate:
            found += _switch(words, int(gate.group(2)), words[0].lower())
            continue
        ports = [word for word in words[1:] if "=" not in word]
        if ports and ports[-1].lower() == cell_subckt and cell_subckt in bodies:
            gate = SWITCH_GATE.match(ports[9]) if len(ports) > 9 else None
            if not gate:
                raise ValueError(f"cannot tell the cell of {words[0]}")
            for device in bodies[cell_subckt]:
                if len(device) > 5 and device[2].lower() in SWITCH_NAMES:
                    found += _switch(device, int(gate.group(2)), f"{words[0].lower()}.{device[0].lower()}")
    cells_seen = {cell for _, cell, _, _ in found}
    if cells_seen != set(range(CELLS)) or len(found) < 6 * CELLS:
        raise ValueError(f"{len(found)} switch devices found for {len(cells_seen)} cells, expected six or more "
                         f"for each of {CELLS}")
    return found


def _switch(words, cell, path):
    drain, source, model = words[1].lower(), words[3].lower(), words[5].lower()
    kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
    if kind is None:
        raise ValueError(f"switch {words[0]} is not a MOSFET")
    vector = f"@m.{{top}}.{path}.m{model}[id]"
    # ngspice gives id as the current from drain to source for NMOS and from source to
    # drain for PMOS, both positive when the device conducts
    into_drain = -1 if kind == "nfet" else 1
    if drain in BUS_SIGN:
        return [(vector, cell, drain, into_drain)]
    if source in BUS_SIGN:
        return [(vector, cell, source, -into_drain)]
    raise ValueError(f"switch {words[0]} reaches no bus")


def window_mean(time, values, start, stop):
    """Time average of a waveform between two instants."""
    inside = (time > start) & (time < stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two time points between {start:.4g} and {stop:.4g} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def cell_levels(table, devices, windows, top):
    """(cells, 3) differential current of every cell in states -1, 0, +1.

    `windows` maps each state to the interval over which the deck held every cell in it.
    """
    time = table.get("time")
    if time is None:
        raise ValueError("the unit table has no time column")
    levels = np.zeros((CELLS, 3))
    for state, (start, stop) in windows.items():
        for vector, cell, bus, sign in devices:
            name = vector.format(top=top).lower()
            if name not in table:
                raise ValueError(f"the unit table has no {name}")
            current = sign * window_mean(time, table[name], start, stop)
            levels[cell, state + 1] += BUS_SIGN[bus] * current
    return levels


# transition charges and edge timing

def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _first_after(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if len(inside) == 0:
        raise ValueError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside[0]


def transitions(table, sequence, edges, period_s):
    """Charge error of every transition of the deck's one cell, and its edge timing.

    sequence[m] is the cell's state from the m-th falling clock edge, at edges[m] (the
    clock source's own edge, so the buffers' delay counts as switching delay). The settled
    current of a state is its mean over the quiet part of the period, and the charge is
    what the cell delivers differentially beyond a step at the edge, over one period from
    just before it. Returns (charges 3 x 3 in coulombs, occurrences 3 x 3, timing list of
    dicts in seconds from the edge).
    """
    for name in ("time", "v(clkd)", "i(vcell_inp)", "i(vcell_inn)"):
        if name not in table:
            raise ValueError(f"the edge table has no {name}")
    if len(edges) < len(sequence):
        raise ValueError(f"{len(edges)} clock edges for a sequence of {len(sequence)}")
    time = table["time"]
    current = table["i(vcell_inp)"] - table["i(vcell_inn)"]
    clock = table["v(clkd)"]
    arrivals = crossings(time, clock, (clock.min() + clock.max()) / 2, rising=False)
    mids = {}
    for gate in SWITCH_NAMES:
        name = f"v({gate})"
        if name not in table:
            raise ValueError(f"the edge table has no {name}")
        wave = table[name]
        if wave.max() - wave.min() < 0.5:
            raise ValueError(f"{gate} swings only {wave.max() - wave.min():.3f} V")
        mids[gate] = (wave.min() + wave.max()) / 2

    def settled(edge):
        return window_mean(time, current, edge - 0.35 * period_s, edge - 0.05 * period_s)

    charges = np.zeros((3, 3))
    occurrences = np.zeros((3, 3), dtype=int)
    timing = []
    for m in range(1, len(sequence)):
        edge = edges[m]
        _first_after(arrivals, edge, edge + 2e-9, "clock edge at the driver")
        before, after = sequence[m - 1], sequence[m]
        start, stop = edge - 0.05 * period_s, edge + 0.95 * period_s
        level_before = settled(edge)
        level_after = window_mean(time, current, stop - 0.3 * period_s, stop)
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        delivered = np.trapezoid(np.interp(grid, time, current), grid)
        charges[before + 1, after + 1] += delivered - level_before * (edge - start) - level_after * (stop - edge)
        occurrences[before + 1, after + 1] += 1
        if before == after:
            continue

        moments = {}
        for half, gates, on_falls in (("source", SOURCE_GATES, True), ("sink", SINK_GATES, False)):
            on_gate, off_gate = gates[after], gates[before]
            moments[f"{half}_on"] = _first_after(crossings(time, table[f"v({on_gate})"], mids[on_gate],
                                                           rising=not on_falls), start, stop, f"{on_gate} turning on")
            moments[f"{half}_off"] = _first_after(crossings(time, table[f"v({off_gate})"], mids[off_gate],
                                                            rising=on_falls), start, stop, f"{off_gate} turning off")
        timing.append({"before": before, "after": after, "edge": edge,
                       **{key: value - edge for key, value in moments.items()}})
    if np.any(occurrences == 0):
        missing = [(STATES[a], STATES[b]) for a in range(3) for b in range(3) if occurrences[a, b] == 0]
        raise ValueError(f"the sequence never makes the transitions {missing}")
    return charges / occurrences, occurrences, timing


def edge_figures(timing):
    """Source-to-sink skew, make-before-break overlap and turn-off spread, in seconds."""
    if not timing:
        raise ValueError("no transitions timed")
    skews = [abs(entry["source_on"] - entry["sink_on"]) for entry in timing]
    skews += [abs(entry["source_off"] - entry["sink_off"]) for entry in timing]
    overlaps = [entry[f"{half}_off"] - entry[f"{half}_on"] for entry in timing for half in ("source", "sink")]
    offs = [entry[f"{half}_off"] for entry in timing for half in ("source", "sink")]
    ons = [entry[f"{half}_on"] for entry in timing for half in ("source", "sink")]
    return {"skew": max(skews), "overlap_min": min(overlaps), "overlap_max": max(overlaps),
            "turnoff_spread": max(offs) - min(offs), "turnon_spread": max(ons) - min(ons)}


def worst_edge_figures(timings):
    """Edge figures of several drivers, each the worst over the drivers."""
    figures = [edge_figures(timing) for timing in timings]
    if not figures:
        raise ValueError("no driver timed")
    worst = {"skew": max, "overlap_min": min, "overlap_max": max, "turnoff_spread": max, "turnon_spread": max}
    return {name: pick(entry[name] for entry in figures) for name, pick in worst.items()}


def asymmetry(charges, unit_a):
    """Common delay and on/off asymmetry that fit the measured transition charges best.

    A half cell that switches `delay` late and turns off `asymmetry` later than it turns on
    gives q(a, b) = -2 I_u delay (b - a) + I_u asymmetry (a + b). Returns both in seconds.
    """
    rows, targets = [], []
    for a in STATES:
        for b in STATES:
            if a != b:
                rows.append([-2 * unit_a * (b - a), unit_a * (a + b)])
                targets.append(charges[a + 1, b + 1])
    (delay, late), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return delay, late


# noise

def device_densities(names, values):
    """Frequencies, output density (V^2/Hz) of every device, and the total and input densities.

    A device's total is the vector that its components (_thermal, .id and so on) extend.
    The totals must add up to ngspice's own output density.
    """
    index = {name.lower(): column for column, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in index:
            raise ValueError(f"the noise plot has no {name}")
    outputs = sorted(name for name in index if name.startswith("onoise") and name != "onoise_spectrum")
    devices = {}
    for name in outputs:
        for separator in ("_", "."):
            position = bisect.bisect_left(outputs, name + separator)
            if position < len(outputs) and outputs[position].startswith(name + separator):
                devices[name] = values[:, index[name]] ** 2
                break
    if not devices:
        raise ValueError("the noise plot lists no device")
    total = values[:, index["onoise_spectrum"]] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > 1e-6 * total):
        raise ValueError("the devices' densities do not add up to the output density")
    return values[:, index["frequency"]], devices, total, values[:, index["inoise_spectrum"]] ** 2


def pole(frequencies, response):
    """Frequency at which a transimpedance sweep first falls 3 dB below its first point."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(frequencies) != len(response) or len(response) < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the AC sweep must be two equal vectors of finite values")
    corner = response[0] / np.sqrt(2)
    below = np.nonzero(response < corner)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the transimpedance never falls 3 dB in the AC sweep")
    first = below[0]
    # straight line in log frequency between the two points around the corner
    return float(np.exp(np.interp(-corner, -response[first - 1:first + 1], np.log(frequencies[first - 1:first + 1]))))


def differential_transimpedance(output_density, input_density):
    """Output volts per ampere of differential current (into INP less into INN) at each frequency.

    The noise input is a current source from INP to INN, which is a differential current
    of twice its own value, so this is half of ngspice's output over input noise.
    """
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise ValueError("noise densities must be positive to give a transimpedance")
    return np.sqrt(output_density / input_density) / 2


def group(device):
    """'cell' (the cell and its driver), 'bias' or 'other', and whether it is a shadow resistor."""
    path = re.split(r"[._]", device, maxsplit=1)[1] if device.startswith("onoise") else device
    parts = path.split(".")
    top = parts[1] if len(parts) > 2 else ""
    shadow = any(part.startswith(resistors.SHADOW_PREFIX) for part in parts)
    if top in ("xcell", "xdrv"):
        return "cell", shadow
    if top == "xbias":
        return "bias", shadow
    return "other", shadow


def grouped(devices):
    """Densities by group, shadow resistors scaled to the 4kT/R that their kit resistor lacks."""
    groups = {}
    for device, density in devices.items():
        name, shadow = group(device)
        key = f"{name}_added" if shadow else name
        groups[key] = groups.get(key, 0) + density * (resistors.SHADOW_FACTOR if shadow else 1)
    for key in ("cell", "bias", "other", "cell_added", "bias_added", "other_added"):
        groups.setdefault(key, np.zeros_like(next(iter(devices.values()))))
    return groups


def noise_densities(dump, plus, step_v, cells=CELLS):
    """Zero-code output density, one cell's current density and the relative gain density.

    `dump` and `plus` are (frequencies, groups, transimpedance) of the noise runs with the
    deck's cell dumped and at +1; step_v is that cell's output step.
    """
    frequencies, at_zero, impedance = dump
    frequencies_plus, at_one, _ = plus
    if not np.array_equal(frequencies, frequencies_plus):
        raise ValueError("the two noise runs have different frequencies")
    if not step_v > 0:
        raise ValueError("the cell's output step must be positive")

    def own(groups, name):
        return groups[name] + groups[f"{name}_added"]

    # every cell dumps at code 0, and one dumped cell is all the deck has
    zero = own(at_zero, "other") + own(at_zero, "bias") + cells * own(at_zero, "cell")
    cell = np.maximum(own(at_one, "cell") - own(at_zero, "cell"), 0) / impedance ** 2
    gain = np.maximum(own(at_one, "bias") - own(at_zero, "bias"), 0) / step_v ** 2
    return frequencies, zero, cell, gain
