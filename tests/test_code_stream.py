import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import code_stream  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def level(text, stretch):
    return {"0": 0, "{vddd}": 1, "{vddd*stretch}": stretch, "{vddd*(1-stretch)}": 1 - stretch}[text]


def line_levels(lines, stretch):
    """Level of every select source at each time point of its PWL, by source name."""
    levels = {}
    for line in lines:
        match = re.match(r"^v((?:pos|neg)\d+) \S+ 0 pwl\((.*)\)$", line)
        if match:
            fields = match.group(2).split()
            levels[match.group(1)] = [(float(moment), level(text, stretch))
                                      for moment, text in zip(fields[::2], fields[1::2])]
    return levels


def decoded(levels, moment):
    """Cell states the select lines ask for at a moment: +1 POS alone, -1 NEG alone, else dump."""
    states = []
    for cell in range(16):
        pos, neg = (np.interp(moment, *zip(*levels[f"{port}{cell}"])) for port in ("pos", "neg"))
        states.append(1 if pos > 0.5 > neg else -1 if neg > 0.5 > pos else 0)
    return np.array(states)


def test_codes_are_the_modulators():
    from model.modulator import modulate, sine
    codes = modulate(sine(-1, 1000, 4096))
    stretches = code_stream.stretch_codes()
    for stretch, (_, first) in code_stream.STRETCHES.items():
        played = stretches[stretch][0]
        assert played == list(codes[first:first + 24])
    measured = stretches[0][0][code_stream.LEAD_IN:]
    assert (min(measured), max(measured)) == (-1, 2)
    measured = stretches[1][0][code_stream.LEAD_IN:]
    assert (min(measured), max(measured)) == (13, 16)


@pytest.mark.parametrize("stretch", [0, 1])
def test_select_lines_play_each_state(stretch):
    lines = code_stream.deck_lines()
    levels = line_levels(lines, stretch)
    assert len(levels) == 32
    codes, states = code_stream.stretch_codes()[stretch]
    for clock, (code, state) in enumerate(zip(codes, states)):
        # the selects hold each state from just after one rising edge to just after the next
        moment = 0.0 if clock == 0 else code_stream.rising_edge(clock) + 3e-9
        asked = decoded(levels, moment)
        assert np.array_equal(asked, state)
        assert asked.sum() == code


def test_clock_is_low_at_the_start_and_falls_on_whole_periods():
    line = next(text for text in code_stream.deck_lines() if text.startswith("vclk"))
    fields = line.split("pulse(")[1].rstrip(")").split()
    delay, rise, fall, high, period = (float(field) for field in fields[2:])
    assert fields[0] == "0"
    assert delay + rise + high + fall / 2 == pytest.approx(period, rel=1e-6)


def test_nodesets_follow_each_cell(tmp_path):
    whole = {"vdda": (4.5, 4.5), "outp": (2.24, 2.24), "outn": (2.24, 2.24), "xdut.inp": (2.24, 2.24),
             "xdut.xcore.xdrv0.snp_on": (3.07, 3.07)}
    static = {"outp": (2.24, 3.24), "outn": (2.24, 1.24), "inp": (2.24, 2.25)}
    for cell in range(16):
        static[f"xcore.xdrv{cell}.snp_on"] = (3.07, 3.07)
        static[f"xcore.xdrv{cell}.snn_on"] = (3.07, 0.0)
        static[f"xcore.spp{cell}"] = (4.5, 1.19)
        static[f"xcore.spn{cell}"] = (4.5, 4.5)
    lines = code_stream.stream_nodesets(whole, static)
    values = {}
    for line in lines:
        match = re.match(r"^\.nodeset v\((\S+)\) = (.*)$", line)
        text = match.group(2)
        if text.startswith("{"):
            found = re.match(r"^\{(\S+) \+ stretch \* \((\S+) - (\S+)\)\}$", text)
            zero, peak = float(found.group(1)), float(found.group(2))
        else:
            zero = peak = float(text)
        values[match.group(1)] = (zero, peak)
    codes, states = code_stream.stretch_codes()[1]
    assert values["outp"][1] == pytest.approx(2.24 + codes[0] / 16)
    assert values["vdda"] == (4.5, 4.5)
    for cell in range(16):
        expected = 0.0 if states[0][cell] > 0 else 3.07
        assert values[f"xdut.xcore.xdrv{cell}.snn_on"][1] == pytest.approx(expected)
    # the zero stretch starts at code 1 with one cell at +1; a cell at -1 takes the mirrored values
    zero_states = code_stream.stretch_codes()[0][1][0]
    assert sum(values[f"xdut.xcore.spp{cell}"][0] < 2 for cell in range(16)) == int(np.sum(zero_states > 0))
    assert code_stream.cell_value(static, 3, "spn", -1) == pytest.approx(1.19)
    assert code_stream.cell_value(static, 3, "snp_on", -1) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    ".nodeset v(vdda) = abc\n",
    ".nodeset v(vdda) = {1 + nodeset_positive * (2 - 1.5)}\n",
    ".nodeset vdda = 4.5\n",
    "* no nodesets\n",
])
def test_garbled_nodesets(tmp_path, text):
    path = tmp_path / "nodesets.inc"
    path.write_text(text)
    with pytest.raises(ValueError):
        code_stream.read_nodesets(str(path))


def test_unknown_tia_node():
    whole = {"vdda": (4.5, 4.5)}
    with pytest.raises(ValueError, match="not a node"):
        code_stream.stream_nodesets(whole, {"xamplifier.first_p": (1.0, 0.9)})
