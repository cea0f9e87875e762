import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop_gain  # noqa: E402

FREQUENCY = np.logspace(3, 8, 101)


class Loop:
    """One loop broken at a probe: a driver -A v(x) behind Zs at y, a load Zl at x."""

    def __init__(self, frequency=FREQUENCY, gain=1e3, poles=(1e3, 2e6), source_ohms=20e3,
                 load_ohms=1e6, load_farads=5e-12):
        s = 2j * np.pi * frequency
        self.amplifier = gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
        self.source = source_ohms * np.ones_like(s)
        self.load = 1 / (1 / load_ohms + s * load_farads)

    def truth(self):
        return self.amplifier * self.load / (self.source + self.load)

    def voltage_run(self):
        """v(x), v(y) and the probe current with 1 V in series, x minus y."""
        load_side = 1 / (1 + self.amplifier + self.source / self.load)
        return load_side, load_side - 1, -load_side / self.load

    def current_run(self):
        """v(x) and the probe current with 1 A into x."""
        node = 1 / (1 / self.load + (1 + self.amplifier) / self.source)
        return node, node * (1 + self.amplifier) / self.source


def exact_margin(**parameters):
    """Phase margin of the true loop gain on a fine grid, independent of the script."""
    truth = Loop(np.logspace(3, 8, 200001), **parameters).truth()
    index = np.nonzero(np.abs(truth) < 1)[0][0]
    return 180 + np.degrees(np.angle(truth[index]))


def write_sweep(path, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    rows = [" frequency " + names]
    for index, frequency in enumerate(FREQUENCY):
        fields = [f"{frequency:.10e}"]
        for values in vectors.values():
            fields += [f"{values[index].real:.10e}", f"{values[index].imag:.10e}"]
        rows.append(" " + " ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def write_bias(folder, name, loop):
    load_side, _, current = loop.voltage_run()
    write_sweep(folder / f"bias_{name}_v.txt", {f"v({name}_x)": load_side, f"i(vloop_{name})": current})
    load_side, current = loop.current_run()
    write_sweep(folder / f"bias_{name}_i.txt", {f"v({name}_x)": load_side, f"i(vloop_{name})": current})


def write_tia(folder, code, differential, common):
    """Both sides of a symmetric TIA: opposite in differential mode, equal in common mode."""
    for mode, loop, sign in (("dm", differential, -1), ("cm", common, 1)):
        x, y, current = loop.voltage_run()
        write_sweep(folder / f"tia{code}_v{mode}.txt", {
            "v(drvp)": y, "v(drvn)": sign * y, "v(outp)": x, "v(outn)": sign * x,
            "i(vprobep)": current, "i(vproben)": sign * current})
        x, current = loop.current_run()
        write_sweep(folder / f"tia{code}_i{mode}.txt", {
            "v(drvp)": x, "v(drvn)": sign * x, "v(outp)": x, "v(outn)": sign * x,
            "i(vprobep)": current, "i(vproben)": sign * current})


def write_manifest(folder, lines):
    (folder / "loops.txt").write_text("# loops measured by this run\n" + "".join(f"{line}\n" for line in lines))


def figures(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines()) if _}


@pytest.fixture
def run(tmp_path):
    write_tia(tmp_path, 0, Loop(), Loop(gain=300, poles=(1e3, 5e6)))
    write_bias(tmp_path, "vtoi", Loop(gain=3e3, poles=(100, 3e6), source_ohms=50e3))
    write_manifest(tmp_path, ["tia 0", "bias vtoi"])
    return tmp_path


def test_known_margins(run, capsys):
    assert loop_gain.main([str(run)]) == 0
    values = figures(capsys)
    assert values["pm_deg"] == pytest.approx(exact_margin(), abs=0.2)
    assert values["cm_pm_deg"] == pytest.approx(exact_margin(gain=300, poles=(1e3, 5e6)), abs=0.2)
    assert values["bias_pm_deg"] == pytest.approx(exact_margin(gain=3e3, poles=(100, 3e6), source_ohms=50e3), abs=0.2)


def test_both_injections_matter():
    # with this probe loading neither return ratio alone gives the margin, so the
    # known answer above fails if either injection is misread
    loop = Loop(gain=3e3, poles=(100, 3e6))
    load_side, _, _ = loop.voltage_run()
    with pytest.raises(ValueError):
        loop_gain.phase_margin(FREQUENCY, -(load_side - 1) / load_side)
    _, returned = loop.current_run()
    current_only = loop_gain.phase_margin(FREQUENCY, returned / (1 - returned))[0]
    assert abs(current_only - exact_margin(gain=3e3, poles=(100, 3e6))) > 2


def test_smallest_margin_in_either_order(tmp_path, capsys):
    weak = dict(gain=3e3, poles=(100, 1e6), source_ohms=50e3)
    strong = dict(gain=3e3, poles=(100, 10e6), source_ohms=50e3)
    write_tia(tmp_path, 0, Loop(), Loop(gain=300, poles=(1e3, 5e6)))
    write_tia(tmp_path, 16, Loop(poles=(1e3, 1e6)), Loop(gain=300, poles=(1e3, 20e6)))
    write_bias(tmp_path, "first", Loop(**weak))
    write_bias(tmp_path, "second", Loop(**strong))
    expected = (exact_margin(poles=(1e3, 1e6)), exact_margin(gain=300, poles=(1e3, 5e6)), exact_margin(**weak))
    for order in (["tia 0", "tia 16", "bias first", "bias second"], ["tia 16", "tia 0", "bias second", "bias first"]):
        write_manifest(tmp_path, order)
        assert loop_gain.main([str(tmp_path)]) == 0
        values = figures(capsys)
        assert values["pm_deg"] == pytest.approx(expected[0], abs=0.2)
        assert values["cm_pm_deg"] == pytest.approx(expected[1], abs=0.2)
        assert values["bias_pm_deg"] == pytest.approx(expected[2], abs=0.2)


def test_crossover_outside_sweep(tmp_path):
    write_bias(tmp_path, "vtoi", Loop(gain=0.5))
    with pytest.raises(ValueError, match="outside"):
        loop_gain.phase_margin(*loop_gain.bias_gain(str(tmp_path), "vtoi"))
    write_bias(tmp_path, "vtoi", Loop(gain=1e9, poles=(1e6, 1e9)))
    with pytest.raises(ValueError, match="outside"):
        loop_gain.phase_margin(*loop_gain.bias_gain(str(tmp_path), "vtoi"))


@pytest.mark.parametrize("lines", [[], ["tia 0"], ["bias vtoi"], ["tia 0", "bias vtoi", "bias vtoi"],
                                   ["tia 0", "bias"], ["loop vtoi", "tia 0"]])
def test_manifest_incomplete_or_garbled(run, lines):
    write_manifest(run, lines)
    with pytest.raises(ValueError):
        loop_gain.main([str(run)])


def test_missing_files(run):
    os.remove(run / "bias_vtoi_i.txt")
    with pytest.raises(OSError):
        loop_gain.main([str(run)])
    os.remove(run / "loops.txt")
    with pytest.raises(OSError):
        loop_gain.main([str(run)])


def test_garbled_sweeps(run):
    path = run / "tia0_vdm.txt"
    text = path.read_text()
    lines = text.splitlines()
    for bad in (text.replace(lines[5].split()[3], "abc", 1),
                "\n".join(lines[:1] + [lines[2]] + lines[2:]) + "\n",
                text.replace("v(drvn) v(drvn)", "v(drvn)", 1),
                text.replace("v(drvp) v(drvp)", "v(other) v(other)", 1),
                "\n".join(lines[1:]) + "\n",
                "\n".join(lines[:3]) + "\n"):
        path.write_text(bad)
        with pytest.raises(ValueError):
            loop_gain.main([str(run)])


def test_sweeps_on_other_grids(run):
    path = run / "bias_vtoi_i.txt"
    lines = path.read_text().splitlines()
    shifted = [lines[0]] + [" ".join([f"{float(line.split()[0]) * 1.01:.10e}"] + line.split()[1:])
                            for line in lines[1:]]
    path.write_text("\n".join(shifted) + "\n")
    with pytest.raises(ValueError, match="differ"):
        loop_gain.main([str(run)])


def test_last_crossing_counts():
    # the gain dips below 0 dB near 10 kHz and crosses for good near 1 MHz
    decibels = np.interp(np.log10(FREQUENCY), [3, 4, 5, 6, 8], [20, -3, 10, 0, -40])
    phase = np.interp(np.log10(FREQUENCY), [3, 4, 6, 8], [-30, -60, -110, -170])
    margin, crossing = loop_gain.phase_margin(FREQUENCY, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase)))
    assert crossing == pytest.approx(1e6, rel=0.02)
    assert margin == pytest.approx(70, abs=0.5)
