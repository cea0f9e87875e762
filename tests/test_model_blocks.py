import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, blocks, ngspice, resistors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 3.125e-6
NS = 1e-9


def flat_array(swap_first=False):
    """A drawn-style array: each cell's six switches, the bus at the drain or, for cell 0's
    PMOS to INP, at the source."""
    lines = [".subckt dac_array INP INN DUMP VDDA VSSA " + " ".join(
        f"SPP{k} SPN{k} SPD{k} SNP{k} SNN{k} SND{k}" for k in range(16))]
    number = 0
    for cell in range(16):
        for gate, bus, kind in (("SPP", "INP", "p"), ("SPN", "INN", "p"), ("SPD", "DUMP", "p"),
                                ("SNP", "INP", "n"), ("SNN", "INN", "n"), ("SND", "DUMP", "n")):
            inner = f"xcell{cell}_{'cp' if kind == 'p' else 'cn'}"
            drain, source = (inner, bus) if swap_first and cell == 0 and gate == "SPP" else (bus, inner)
            lines.append(f"X{number} {drain} {gate}{cell} {source} {'VDDA' if kind == 'p' else 'VSSA'} "
                         f"sky130_fd_pr__{kind}fet_g5v0d10v5 w=2 l=0.5")
            number += 1
    lines.append(".ends dac_array")
    return lines


def test_switch_signs():
    devices = blocks.switch_devices(flat_array(swap_first=True))
    assert len(devices) == 96
    by_name = {vector.format(top="t"): (cell, bus, sign) for vector, cell, bus, sign in devices}
    # ngspice's id is positive when a device conducts: NMOS drain to source, PMOS source to drain
    assert by_name["@m.t.x0.msky130_fd_pr__pfet_g5v0d10v5[id]"] == (0, "inp", -1)
    assert by_name["@m.t.x6.msky130_fd_pr__pfet_g5v0d10v5[id]"] == (1, "inp", 1)
    assert by_name["@m.t.x9.msky130_fd_pr__nfet_g5v0d10v5[id]"] == (1, "inp", -1)


def test_switches_of_the_schematic_array():
    lines = [".subckt dac_array INP INN DUMP VDDA VSSA VGP VCP VGN VCN " + " ".join(
        f"SPP{k} SPN{k} SPD{k} SNP{k} SNN{k} SND{k}" for k in range(16))]
    for k in range(16):
        lines += [f"xcell{k} INP INN DUMP VDDA VSSA VGP VCP VGN VCN",
                  f"+ SPP{k} SPN{k} SPD{k} SNP{k} SNN{k} SND{k} dac_cell rdeg_scale={{rdeg_scale}}"]
    lines += [".ends dac_array", ".subckt dac_cell INP INN DUMP VDDA VSSA VGP VCP VGN VCN SPP SPN SPD SNP SNN SND",
              "xspp INP SPP cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5",
              "xspn INN SPN cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5",
              "xspd DUMP SPD cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5",
              "xsnp INP SNP cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5",
              "xsnn INN SNN cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5",
              "xsnd DUMP SND cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5", ".ends dac_cell"]
    devices = blocks.switch_devices(lines)
    assert ("@m.{top}.xcell7.xsnn.msky130_fd_pr__nfet_g5v0d10v5[id]", 7, "inn", -1) in devices


def test_missing_switches_fail():
    lines = flat_array()
    with pytest.raises(ValueError):
        blocks.switch_devices([line for line in lines if "SND15" not in line or line.startswith(".subckt")])
    with pytest.raises(ValueError):
        blocks.switch_devices([line.replace("dac_array", "other") for line in lines])


def test_cell_levels():
    devices = blocks.switch_devices(flat_array())
    time = np.linspace(0, 3e-6, 301)
    table = {"time": time}
    windows = {0: (0.1e-6, 0.9e-6), 1: (1.1e-6, 1.9e-6), -1: (2.1e-6, 2.9e-6)}
    phase = np.select([time < 1e-6, time < 2e-6], [0, 1], -1)
    for vector, cell, bus, _ in devices:
        name = vector.format(top="a").lower()
        source = "pfet" in name
        on = {0: "dump", 1: "inp" if source else "inn", -1: "inn" if source else "inp"}
        size = UNIT * (1 + 0.01 * cell) if source else UNIT * (1 - 0.002 * cell)
        current = np.array([size if on[state] == bus else 0.0 for state in phase])
        table[name] = current
    levels = blocks.cell_levels(table, devices, windows, "a")
    # the PMOS gives its bus +id, the NMOS takes id from its bus
    assert levels[3, 2] == pytest.approx(UNIT * (2 + 0.03 - 0.006))
    assert levels[3, 0] == pytest.approx(-UNIT * (2 + 0.03 - 0.006))
    assert levels[3, 1] == pytest.approx(0.0)
    del table[devices[5][0].format(top="a").lower()]
    with pytest.raises(ValueError):
        blocks.cell_levels(table, devices, windows, "a")


def synthetic_edges(sequence, source_on, sink_shift, off, dump_extra):
    """Table of a cell whose halves turn on source_on after each edge and off `off` later,
    plus dump_extra when the old state is dump; the sink runs sink_shift early. The current
    splits evenly while both switches of a half are on."""
    edges = bench.falling_edges(len(sequence))
    time = np.arange(0, edges[-1] + bench.PERIOD_S, 0.01 * NS)
    current = np.zeros_like(time)
    gates = {gate: np.zeros_like(time) for gate in blocks.SWITCH_NAMES}
    for half, gate_map, shift in (("source", blocks.SOURCE_GATES, 0.0), ("sink", blocks.SINK_GATES, -sink_shift)):
        on_state = {gate: np.zeros(len(time), dtype=bool) for gate in gate_map.values()}
        state_now = np.full(len(time), sequence[0], dtype=float)
        on_state[gate_map[sequence[0]]][:] = True
        for m in range(1, len(sequence)):
            a, b = sequence[m - 1], sequence[m]
            if a == b:
                continue
            t_on = edges[m] + source_on + shift
            t_off = t_on + off + (dump_extra if a == 0 else 0.0)
            on_state[gate_map[b]][time >= t_on] = True
            on_state[gate_map[a]][time >= t_off] = False
            split = (time >= t_on) & (time < t_off)
            state_now[split] = (a + b) / 2
            state_now[time >= t_off] = b
        current += UNIT * state_now
        for gate, on in on_state.items():
            low_on = half == "source"
            gates[gate] = np.where(on, 1.6 if low_on else 3.1, 5.0 if low_on else 0.0)
    clock = np.full_like(time, 1.8)
    for edge in edges:
        clock[(time >= edge + 0.3 * NS) & (time < edge + bench.PERIOD_S / 2)] = 0.0
    table = {"time": time, "v(clkd)": clock, "i(vcell_inp)": current, "i(vcell_inn)": np.zeros_like(time)}
    table.update({f"v({gate})": wave for gate, wave in gates.items()})
    return table, edges


def test_transition_charges_and_timing():
    sequence = bench.SEQUENCE
    table, edges = synthetic_edges(sequence, 1.0 * NS, 0.4 * NS, 1.0 * NS, 0.6 * NS)
    charges, occurrences, timing = blocks.transitions(table, sequence, edges, bench.PERIOD_S)
    assert occurrences.sum() == len(sequence) - 1
    for a in (-1, 0, 1):
        for b in (-1, 0, 1):
            # each half: (a - b) I_u times the mean of its on and off instants
            extra = 0.6 if a == 0 else 0.0
            delays = (1.0 + 2.0 + extra) / 2 + (0.6 + 1.6 + extra) / 2
            expected = UNIT * (a - b) * delays * NS
            # the 10 ps grid moves each step by up to 5 ps
            assert charges[a + 1, b + 1] == pytest.approx(expected, abs=0.01 * UNIT * NS), (a, b)
    figures = blocks.edge_figures(timing)
    assert figures["skew"] == pytest.approx(0.4 * NS, abs=0.02 * NS)
    assert figures["overlap_min"] == pytest.approx(1.0 * NS, abs=0.02 * NS)
    assert figures["overlap_max"] == pytest.approx(1.6 * NS, abs=0.02 * NS)
    assert figures["turnoff_spread"] == pytest.approx(1.0 * NS, abs=0.02 * NS)


def test_transition_charges_of_the_mirrored_sequence():
    sequence = bench.cell_sequence(1)
    table, edges = synthetic_edges(sequence, 1.0 * NS, 0.4 * NS, 1.0 * NS, 0.6 * NS)
    charges, _, _ = blocks.transitions(table, sequence, edges, bench.PERIOD_S)
    # out of +1 or -1 into dump: (a - b) I_u times the mean instants, no dump delay
    expected = UNIT * ((1.0 + 2.0) / 2 + (0.6 + 1.6) / 2) * NS
    assert charges[2, 1] == pytest.approx(expected, abs=0.01 * UNIT * NS)
    assert charges[0, 1] == pytest.approx(-expected, abs=0.01 * UNIT * NS)
    # out of dump the dump switch turns off 0.6 ns later
    assert charges[1, 2] == pytest.approx(-UNIT * (1.5 + 0.3 + 1.1 + 0.3) * NS, abs=0.01 * UNIT * NS)


def test_transitions_need_every_pair_and_the_clock():
    table, edges = synthetic_edges(bench.SEQUENCE, 1.0 * NS, 0.4 * NS, 1.0 * NS, 0.6 * NS)
    with pytest.raises(ValueError):
        blocks.transitions(table, bench.SEQUENCE[:-1], edges, bench.PERIOD_S)
    stopped = dict(table)
    stopped["v(clkd)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(ValueError):
        blocks.transitions(stopped, bench.SEQUENCE, edges, bench.PERIOD_S)
    stuck = dict(table)
    stuck["v(spd)"] = np.full_like(table["time"], 5.0)
    with pytest.raises(ValueError):
        blocks.transitions(stuck, bench.SEQUENCE, edges, bench.PERIOD_S)
    del stuck["v(snn)"]
    with pytest.raises(ValueError):
        blocks.transitions(stuck, bench.SEQUENCE, edges, bench.PERIOD_S)


def test_edge_figures_pick_the_worst_in_both_orders():
    small = {"source_on": 1.0, "sink_on": 0.9, "source_off": 2.0, "sink_off": 1.9}
    large = {"source_on": 1.0, "sink_on": 0.3, "source_off": 3.5, "sink_off": 1.4}
    for order in ([small, large], [large, small]):
        figures = blocks.edge_figures(order)
        assert figures["skew"] == pytest.approx(2.1)
        assert figures["overlap_min"] == pytest.approx(1.0)
        assert figures["overlap_max"] == pytest.approx(2.5)
        assert figures["turnoff_spread"] == pytest.approx(3.5 - 1.4)
    with pytest.raises(ValueError):
        blocks.edge_figures([])


def test_worst_edge_figures_over_drivers_in_both_orders():
    early = [{"source_on": 1.0, "sink_on": 0.9, "source_off": 2.0, "sink_off": 1.9}]
    late = [{"source_on": 1.0, "sink_on": 0.3, "source_off": 3.5, "sink_off": 1.4}]
    for order in ([early, late], [late, early]):
        figures = blocks.worst_edge_figures(order)
        assert figures["skew"] == pytest.approx(2.1)
        assert figures["overlap_min"] == pytest.approx(1.0)
        assert figures["overlap_max"] == pytest.approx(2.5)
        # the spread within one driver, not across the two
        assert figures["turnoff_spread"] == pytest.approx(3.5 - 1.4)
    with pytest.raises(ValueError):
        blocks.worst_edge_figures([])


def test_asymmetry_fit_recovers_delay_and_skew():
    states = np.array([-1, 0, 1])
    delay, skew = 2.4 * NS, -0.185 * NS
    charges = -2 * UNIT * delay * (states[None, :] - states[:, None]) + UNIT * skew * (states[:, None] + states[None, :])
    np.fill_diagonal(charges, 0.004 * UNIT * NS)
    fitted = blocks.asymmetry(charges, UNIT)
    assert fitted[0] == pytest.approx(delay, rel=1e-9)
    assert fitted[1] == pytest.approx(skew, rel=1e-9)
    assert blocks.asymmetry(-charges, UNIT)[1] == pytest.approx(-skew, rel=1e-9)


def test_noise_groups_from_a_spectrum():
    names, values = ngspice.read_raw(os.path.join(CASES, "model_noise_raw.txt"))
    frequencies, devices, total, inputs = blocks.device_densities(names, values)
    assert len(devices) == 4
    groups = blocks.grouped(devices)
    assert groups["cell"] == pytest.approx(np.array([3e-8, 1e-8, 4e-9]) ** 2)
    assert groups["cell_added"] == pytest.approx(resistors.SHADOW_FACTOR * np.full(3, 2e-11) ** 2)
    assert groups["bias"] == pytest.approx(np.array([5e-9, 5e-10, 5e-11]) ** 2)
    assert groups["other"] == pytest.approx(np.full(3, 4e-8) ** 2)
    assert groups["bias_added"] == pytest.approx(np.zeros(3))
    # the noise input is a current from INP to INN, twice its value in differential current
    impedance = blocks.differential_transimpedance(total, inputs)
    assert impedance == pytest.approx(np.sqrt(total / inputs) / 2)


def test_noise_totals_must_add_up():
    names, values = ngspice.read_raw(os.path.join(CASES, "model_noise_raw.txt"))
    changed = values.copy()
    changed[1, names.index("onoise_rloadp")] *= 1.01
    with pytest.raises(ValueError):
        blocks.device_densities(names, changed)
    with pytest.raises(ValueError):
        blocks.device_densities([name.replace("inoise_spectrum", "other") for name in names], values)


def test_noise_densities_arithmetic():
    frequencies = np.array([20.0, 2000.0])
    ones = np.ones(2)

    def groups(cell, bias, other, cell_added=0.0, bias_added=0.0):
        return {"cell": cell * ones, "bias": bias * ones, "other": other * ones,
                "cell_added": cell_added * ones, "bias_added": bias_added * ones, "other_added": 0 * ones}

    dump = (frequencies, groups(1e-20, 2e-18, 1e-15, 1e-21), 2e4 * ones)
    plus = (frequencies, groups(5e-17, 4e-18, 1e-15, 6e-17, 1e-18), 2e4 * ones)
    _, zero, cell, gain = blocks.noise_densities(dump, plus, 0.125)
    assert zero == pytest.approx((1e-15 + 2e-18 + 16 * 1.1e-20) * ones)
    assert cell == pytest.approx((1.1e-16 - 1.1e-20) / 4e8 * ones)
    assert gain == pytest.approx(3e-18 / 0.125 ** 2 * ones)
    with pytest.raises(ValueError):
        blocks.noise_densities(dump, (frequencies * 2,) + plus[1:], 0.125)
    with pytest.raises(ValueError):
        blocks.noise_densities(dump, plus, -0.125)


def test_pole_of_a_first_order_response():
    frequencies = np.logspace(4, 8, 81)
    response = 4e4 / np.sqrt(1 + (frequencies / 393.6e3) ** 2)
    assert blocks.pole(frequencies, response) == pytest.approx(393.6e3, rel=0.01)
    with pytest.raises(ValueError):
        blocks.pole(frequencies[:10], response[:10])
    with pytest.raises(ValueError):
        blocks.pole(frequencies, np.where(frequencies > 1e6, np.nan, response))
