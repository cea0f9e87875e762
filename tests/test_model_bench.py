import json
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, budget, dac  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_edge_sequence_makes_every_pair():
    pairs = set(zip(bench.SEQUENCE[:-1], bench.SEQUENCE[1:]))
    assert pairs == {(a, b) for a in (-1, 0, 1) for b in (-1, 0, 1)}


def test_select_lines():
    assert bench.selects(1) == (1, 0) and bench.selects(-1) == (0, 1) and bench.selects(0) == (1, 1)
    assert bench.pwl([(0, 1), (2e-6, 0)], "0", "vddd") == "pwl(0 {vddd} 2e-06 {vddd} 2.00015e-06 {0})"
    lines = bench.units_sources()
    assert "vneg7 neg7_in 0 dc {vddd} pwl(0 {vddd} 1e-07 {vddd} 1.0015e-07 {0} 3.1e-06 {0} 3.10015e-06 {vddd})" in lines
    assert "vpos7 pos7_in 0 dc {vddd} pwl(0 {vddd} 6.1e-06 {vddd} 6.10015e-06 {0})" in lines
    assert sum(line.startswith("r") for line in lines) == 32


def expression(line):
    """The right-hand side of a B source line as a function of time."""
    text = line.split(" v = ", 1)[1].replace("{vddd}", "1.0").replace("*(1-v(pos_off))", "").replace(
        "*(1-v(neg_off))", "")

    def value(moment):
        return eval(text, {"tanh": np.tanh, "sin": np.sin, "cos": np.cos, "time": moment})
    return value


def test_edge_deck_sources():
    lines = bench.select_sources() + bench.guide_source()
    clock = next(line for line in lines if line.startswith("vclk"))
    assert "pulse(0 {vddd} 1e-07 1e-09 1e-09 1.61760417e-07 3.25520833e-07)" in clock
    edges = bench.falling_edges(len(bench.SEQUENCE))
    # the falling edge of the clock source is half a period after its rising edge starts
    assert edges[0] == pytest.approx(100e-9 + bench.PERIOD_S / 2 + 0.5e-9)

    # the select lines hold each state from just after the rising edge before its falling
    # edge, as smooth steps that set no breakpoint
    for port, index in (("pos", 0), ("neg", 1)):
        line = next(line for line in lines if line.startswith(f"b{port} "))
        assert "pwl" not in line and "pulse" not in line
        level = expression(line)
        for number, state in enumerate(bench.SEQUENCE):
            # from 5 ns after the select change to the falling edge it is held for
            for moment in (edges[number] - bench.PERIOD_S / 2 + 5e-9, edges[number] + 0.45 * bench.PERIOD_S):
                assert level(moment) == pytest.approx(bench.selects(state)[index], abs=1e-9)
        assert level(0.0) == pytest.approx(bench.selects(bench.SEQUENCE[0])[index], abs=1e-9)

    # the guide: two sinusoids in quadrature, on from 0.3 to 10.5 ns after each switching edge
    switching = [edges[m] for m in range(1, len(bench.SEQUENCE)) if bench.SEQUENCE[m] != bench.SEQUENCE[m - 1]]
    assert [start for start, _ in bench.guide_windows()] == pytest.approx([edge + 0.3e-9 for edge in switching])
    guides = [line for line in lines if line.startswith("bguide_")]
    assert len(guides) == 2 and all("pwl" not in line for line in guides)
    assert sum(line.startswith("cguide_") for line in lines) == 2
    sine, cosine = (expression(line) for line in guides)
    for edge in switching:
        for shift in (1e-9, 5.3e-9, 10e-9):
            moment = edge + shift
            assert np.hypot(sine(moment), cosine(moment)) == pytest.approx(bench.GUIDE_V, rel=1e-3)
        for shift in (-1e-9, 12e-9, 0.5 * bench.PERIOD_S):
            assert np.hypot(sine(edge + shift), cosine(edge + shift)) < 1e-6 * bench.GUIDE_V
    holds = [edges[m] for m in range(1, len(bench.SEQUENCE)) if bench.SEQUENCE[m] == bench.SEQUENCE[m - 1]]
    assert all(np.hypot(sine(edge + 3e-9), cosine(edge + 3e-9)) < 1e-6 for edge in holds)

    # the run stops after the last transition's period and before the next falling edge
    assert edges[-1] + 0.95 * bench.PERIOD_S < bench.EDGES_STOP < edges[-1] + bench.PERIOD_S - 1e-9
    assert bench.tran_line(1e-6) == [f"option trtol={bench.TRAN_TRTOL:g}", "tran 10p 1e-06 0 2.5e-08"]


def test_edge_deck_cells():
    lines = bench.edge_cells()
    assert sum(line.startswith("xdrv") for line in lines) == 16
    assert sum(line.startswith("xcell") for line in lines) == 16
    # odd cells take the select lines swapped, so they play the mirrored sequence
    assert "xbufp0 pos_src 0 0 VDDD VDDD POS0 sky130_fd_sc_hd__buf_2" in lines
    assert "xbufp3 neg_src 0 0 VDDD VDDD POS3 sky130_fd_sc_hd__buf_2" in lines
    assert "xbufn3 pos_src 0 0 VDDD VDDD NEG3 sky130_fd_sc_hd__buf_2" in lines
    assert bench.cell_sequence(2) == bench.SEQUENCE
    assert bench.cell_sequence(3) == tuple(-state for state in bench.SEQUENCE)
    assert ("xdrv5 POS5 NEG5 CLKD VDDD VDDA 0 VONP VONN SPP5 SPN5 SPD5 SNP5 SNN5 SND5 switch_driver"
            in lines)
    assert "vcell_inn5 cell_inn5 INN 0" in lines
    control = bench.edges_control()
    written = " ".join(line for line in control if line.startswith("wrdata"))
    assert written.count("i(vcell_dump") == 16 and written.count("v(spd") == 16


def test_cell_columns():
    table = {"time": np.arange(3.0), "v(clkd)": np.zeros(3)}
    for cell in (0, 1):
        table.update({f"v({gate}{cell})": np.full(3, 10.0 * cell) for gate in bench.GATES})
        table.update({f"i(vcell_{bus}{cell})": np.full(3, cell + 0.5) for bus in ("inp", "inn", "dump")})
    columns = bench.cell_columns(table, 1)
    assert set(columns) == {"time", "v(clkd)", "i(vcell_inp)", "i(vcell_inn)", "i(vcell_dump)"} | {
        f"v({gate})" for gate in bench.GATES}
    assert columns["v(snd)"][0] == 10.0 and columns["i(vcell_inn)"][0] == 1.5
    assert bench.cell_columns(table, 0)["v(snd)"][0] == 0.0
    del table["i(vcell_dump1)"]
    with pytest.raises(ValueError):
        bench.cell_columns(table, 1)


def test_mirrored_names():
    assert bench.mirrored("outp") == "outn"
    assert bench.mirrored("xcore.spn12") == "xcore.spp12"
    assert bench.mirrored("xcore.snp3") == "xcore.snn3"
    assert bench.mirrored("inn") == "inp"
    assert bench.mirrored("xcore.spd3") == "xcore.spd3"
    assert bench.mirrored("vonp") == "vonp"


def test_translated_nodesets():
    lines = bench.translated_nodesets(os.path.join(CASES, "model_nodesets.inc"), least=1)
    assert lines == [".nodeset v(vdda) = 4.49971", ".nodeset v(vgp) = 2.14425",
                     ".nodeset v(xbias.xcore.nbp) = 3.11427", ".nodeset v(xtia.xamplifier.tail) = 3.5",
                     ".nodeset v(xdrv.snp_on) = 3.07161", ".nodeset v(xcell.sp) = 3.61129"]
    with pytest.raises(ValueError):
        bench.translated_nodesets(os.path.join(CASES, "model_nodesets.inc"))
    alone = bench.translated_nodesets(os.path.join(CASES, "model_nodesets.inc"), least=1, drivers=False)
    assert alone == [line for line in lines if "xdrv" not in line]
    several = bench.translated_nodesets(os.path.join(CASES, "model_nodesets.inc"), cells=16, least=1)
    assert several[-3:] == [".nodeset v(xcell0.sp) = 3.61129", ".nodeset v(xcell1.sp) = 3.61",
                            ".nodeset v(xdrv4.snd_on) = 0.01"]
    assert ".nodeset v(xdrv0.snp_on) = 3.07161" in several
    # resistor strings, the feedback string, select lines and switch gates cost more than they save
    assert not any(re.search(r"xrbias|fbp2|spd4|pos3|neg3", line) for line in several)


def test_whole_nodesets():
    lines = bench.whole_nodesets(os.path.join(CASES, "model_nodesets.inc"), least=1)
    assert ".nodeset v(xdut.xcore.xdrv4.snd_on) = 0.01" in lines
    assert ".nodeset v(xdut.xcore.xarray.xcell1_sp) = 3.61" in lines
    assert len(lines) == 9
    with pytest.raises(ValueError):
        bench.whole_nodesets(os.path.join(CASES, "model_nodesets.inc"))


def test_table_state():
    time = np.array([0.0, 1e-6, 2e-6])
    table = {"time": time, "v(xdut.vgp)": np.array([1.0, 2.0, 3.0]), "v(outp)": np.array([0.0, 1.0, 1.0]),
             "@m.x[id]": np.ones(3)}
    assert bench.table_state(table, 1.5e-6, "xdut.") == {"vgp": 2.5, "outp": 1.0}


def test_budget_finds_the_crossing_in_both_orders():
    # THD+N of 20 log10(|a| / 1 ps) - 120 dB reaches -90 dB at 31.6 ps; the other sign is 6 dB worse
    def worse_positive(asymmetry):
        return 20 * np.log10(max(abs(asymmetry), 1e-15) / 1e-12) - 120 + (6 if asymmetry > 0 else 0)

    def worse_negative(asymmetry):
        return worse_positive(-asymmetry)

    for thdn_of in (worse_positive, worse_negative):
        found = budget.largest_asymmetry(thdn_of, -90.0, steps=30)
        assert found == pytest.approx(10 ** (24 / 20) * 1e-12, rel=1e-3)
    assert budget.largest_asymmetry(lambda asymmetry: -80.0, -90.0) == 0.0
    with pytest.raises(ValueError):
        budget.largest_asymmetry(lambda asymmetry: -120.0, -90.0)


def test_delay_charges():
    charges = budget.delay_charges(dac.UNIT_A, 2e-9, 0.0)
    assert charges[1, 2] == pytest.approx(-2 * dac.UNIT_A * 2e-9)
    assert charges[2, 0] == pytest.approx(4 * dac.UNIT_A * 2e-9)
    assert np.all(np.diag(charges) == 0)


def test_parameter_file(tmp_path):
    parameters = dac.ideal()
    frequencies = [2.0, 20e3]
    data = {"levels": parameters.levels.tolist(), "charges": parameters.charges.tolist(),
            "transimpedance_ohm": 2e4, "pole_hz": 4e5, "frequencies": frequencies,
            "zero_code_noise": [1e-15, 1e-15], "cell_noise": [1e-25, 1e-25], "gain_noise": [0.0, 0.0]}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    loaded = budget.load(str(path))
    assert loaded.zero_code_noise.band_power() == pytest.approx(1e-15 * 19980)
    del data["pole_hz"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        budget.load(str(path))
    path.write_text("{")
    with pytest.raises(ValueError):
        budget.load(str(path))


def test_edge_state_names_and_a_wrong_bias():
    time = np.array([0.0, 1e-6])
    table = {"time": time, "v(clkd)": np.zeros(2)}
    levels = {"vdda": 5.0, "vgp": 2.9, "vcp": 2.4, "vgn": 1.8, "vcn": 2.3, "vonp": 1.9, "vonn": 3.0,
              "vcm": 2.5, "inp": 2.5, "inn": 2.5, "outp": 2.5, "outn": 2.5}
    table.update({f"v({node})": np.full(2, value) for node, value in levels.items()})
    for cell in range(16):
        table.update({f"v(spp{cell})": np.full(2, 5.0), f"v(spn{cell})": np.full(2, 5.0),
                      f"v(spd{cell})": np.full(2, 1.9), f"v(snp{cell})": np.zeros(2),
                      f"v(snn{cell})": np.zeros(2), f"v(snd{cell})": np.full(2, 3.0)})
    values = bench.edge_state(table)
    assert values["xcore.spd12"] == 1.9 and values["vonn"] == 3.0 and "spd12" not in values
    windows = bench.state_check.read_windows(os.path.join(os.path.dirname(__file__), "..", bench.WINDOWS))
    assert bench.state_misses(windows, "dump", values) == []
    table["v(vonn)"] = np.zeros(2)
    assert bench.state_misses(windows, "dump", bench.edge_state(table))
    table["v(vonn)"] = np.full(2, 3.0)
    table["v(snd3)"] = np.zeros(2)
    assert any("snd3" in miss for miss in bench.state_misses(windows, "dump", bench.edge_state(table)))
