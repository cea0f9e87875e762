#!/usr/bin/env python3
"""Phase margins of the stability bench's loops, from its probe sweeps (Middlebrook's double injection)."""

import argparse
import os
import sys

import numpy as np

TIA_RUNS = ("vdm", "vcm", "idm", "icm")


def read_sweep(path):
    """Frequency and the complex vectors of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise ValueError(f"{path}: no header line")
    header = lines[0][1:]
    if len(header) % 2 or any(header[index] != header[index + 1] for index in range(0, len(header), 2)):
        raise ValueError(f"{path}: every vector needs a real and an imaginary column")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed number") from error
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(header) + 1:
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies not rising")
    vectors = {header[index]: table[:, index + 1] + 1j * table[:, index + 2] for index in range(0, len(header), 2)}
    return frequency, vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise ValueError(f"{path}: no vector {name}")
    return vectors[name]


def combine(tv, ti):
    """Loop gain from the voltage and the current return ratio."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin and frequency at the last falling 0 dB crossing."""
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if decibels[0] <= 0 or decibels[-1] >= 0:
        raise ValueError("the crossover lies outside the sweep")
    falling = np.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    index = falling[-1]
    part = decibels[index] / (decibels[index] - decibels[index + 1])
    logs = np.log(frequency[index:index + 2])
    crossing = np.exp(logs[0] + part * (logs[1] - logs[0]))
    margin = 180 + phase[index] + part * (phase[index + 1] - phase[index])
    return margin, crossing


def tia_gains(folder, code):
    """Differential and common-mode loop gain of the TIA at one code."""
    runs = {}
    frequency = None
    for run in TIA_RUNS:
        path = os.path.join(folder, f"tia{code}_{run}.txt")
        grid, runs[run] = read_sweep(path)
        if frequency is not None and (len(grid) != len(frequency) or not np.allclose(grid, frequency)):
            raise ValueError(f"{path}: frequencies differ from the other runs")
        frequency = grid

    def get(run, name):
        return vector(runs[run], name, f"tia{code}_{run}.txt")

    # unit excitations, -1 on the negative side in differential mode
    tv_dm = -(get("vdm", "v(drvp)") - get("vdm", "v(drvn)")) / (get("vdm", "v(outp)") - get("vdm", "v(outn)"))
    tv_cm = -(get("vcm", "v(drvp)") + get("vcm", "v(drvn)")) / (get("vcm", "v(outp)") + get("vcm", "v(outn)"))
    returned_dm = get("idm", "i(vprobep)") - get("idm", "i(vproben)")
    returned_cm = get("icm", "i(vprobep)") + get("icm", "i(vproben)")
    ti_dm = returned_dm / (2 - returned_dm)
    ti_cm = returned_cm / (2 - returned_cm)
    return frequency, combine(tv_dm, ti_dm), combine(tv_cm, ti_cm)


def bias_gain(folder, loop):
    """Loop gain of one bias_gen loop, broken by a unit probe from x to y."""
    voltage_path = os.path.join(folder, f"bias_{loop}_v.txt")
    current_path = os.path.join(folder, f"bias_{loop}_i.txt")
    frequency, voltage_run = read_sweep(voltage_path)
    grid, current_run = read_sweep(current_path)
    if len(grid) != len(frequency) or not np.allclose(grid, frequency):
        raise ValueError(f"{current_path}: frequencies differ from the voltage run")
    load_side = vector(voltage_run, f"v({loop}_x)", voltage_path)
    tv = -(load_side - 1) / load_side
    returned = vector(current_run, f"i(vloop_{loop})", current_path)
    ti = returned / (1 - returned)
    return frequency, combine(tv, ti)


def read_manifest(path):
    """TIA codes and bias loops that the run measured."""
    codes, loops = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in ("tia", "bias"):
                raise ValueError(f"{path}: unparsed line {line.strip()!r}")
            entries = codes if fields[0] == "tia" else loops
            if fields[1] in entries:
                raise ValueError(f"{path}: {line.strip()!r} listed twice")
            entries.append(fields[1])
    if not codes or not loops:
        raise ValueError(f"{path}: needs at least one TIA code and one bias loop")
    return codes, loops


def margin_of(name, frequency, gain):
    try:
        return phase_margin(frequency, gain)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder with loops.txt and the probe sweeps")
    args = parser.parse_args(argv)
    codes, loops = read_manifest(os.path.join(args.folder, "loops.txt"))

    differential, common = [], []
    for code in codes:
        frequency, gain_dm, gain_cm = tia_gains(args.folder, code)
        margin_dm, crossing_dm = margin_of(f"TIA at code {code}, differential", frequency, gain_dm)
        margin_cm, crossing_cm = margin_of(f"TIA at code {code}, common mode", frequency, gain_cm)
        print(f"TIA at code {code}: differential {margin_dm:.2f} deg at {crossing_dm:.4g} Hz, "
              f"common mode {margin_cm:.2f} deg at {crossing_cm:.4g} Hz")
        differential.append(margin_dm)
        common.append(margin_cm)

    bias = []
    for loop in loops:
        margin, crossing = margin_of(f"bias loop {loop}", *bias_gain(args.folder, loop))
        print(f"bias loop {loop}: {margin:.2f} deg at {crossing:.4g} Hz")
        bias.append(margin)

    print(f"pm_deg = {min(differential):.3f}")
    print(f"cm_pm_deg = {min(common):.3f}")
    print(f"bias_pm_deg = {min(bias):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        sys.exit(1)
