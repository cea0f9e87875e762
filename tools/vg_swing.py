#!/usr/bin/env python3
"""Swing of the TIA's virtual grounds over the measured clocks of the code-stream bench."""

import argparse
import math
import sys

import numpy as np

PERIOD_S = 1 / 3.072e6
LSB_V = 0.125
# the operating point and the mean output must name the codes played: half an LSB
# tells neighbouring codes apart and leaves room for the full-scale tolerance
CODE_TOLERANCE_LSB = 0.5
COLUMNS = ("time", "vg", "vout")


def read_codes(path, stretch):
    """(first sample, lead-in clocks, codes) of one stretch from the generated code table."""
    found = None
    with open(path) as handle:
        for line in handle:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                fields = [int(field) for field in text.split()]
            except ValueError as error:
                raise ValueError(f"{path}: unparsed line {text!r}") from error
            if len(fields) < 4 or not 0 < fields[2] < len(fields) - 3:
                raise ValueError(f"{path}: a line needs stretch, first sample, lead-in and more codes than lead-in")
            if any(abs(code) > 16 for code in fields[3:]):
                raise ValueError(f"{path}: code beyond +-16 in stretch {fields[0]}")
            if fields[0] == stretch:
                if found is not None:
                    raise ValueError(f"{path}: stretch {stretch} given twice")
                found = (fields[1], fields[2], fields[3:])
    if found is None:
        raise ValueError(f"{path}: no stretch {stretch}")
    return found


def read_wave(path):
    """Time, INP - INN and OUTP - OUTN from a wrdata file with its vector names."""
    with open(path) as handle:
        header = handle.readline().split()
    if tuple(name.lower() for name in header) != COLUMNS:
        raise ValueError(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(header) or 'none'}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled waveform") from error
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected {len(COLUMNS)} columns and at least 10 points, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: waveform is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, data[:, 1], data[:, 2]


def window(time, volts, start, stop):
    """Points of a piecewise-linear waveform from start to stop, both ends interpolated."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    stop = min(stop, time[-1])
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return grid, np.interp(grid, time, volts)


def mean_square(grid, values):
    span = grid[-1] - grid[0]
    return float(np.trapezoid(values, grid) / span), float(np.trapezoid(values ** 2, grid) / span)


def swing(time, vg, vout, lead_in, codes, period=PERIOD_S):
    """Peak to peak and rms of INP - INN over the measured clocks, after checking that the run
    started at the first code and played the rest."""
    start_error = (vout[0] - LSB_V * codes[0]) / LSB_V
    if time[0] != 0 or abs(start_error) > CODE_TOLERANCE_LSB:
        raise ValueError(f"operating point at {vout[0]:+.4f} V ({start_error:+.2f} LSB off code {codes[0]}), "
                         f"or the run starts at {time[0]:.3e} s")

    start, stop = lead_in * period, len(codes) * period
    grid, values = window(time, vg, start, stop)
    out_grid, out_values = window(time, vout, start, stop)
    out_mean, _ = mean_square(out_grid, out_values)
    code_mean = float(np.mean(codes[lead_in:]))
    mean_error = (out_mean - LSB_V * code_mean) / LSB_V
    if abs(mean_error) > CODE_TOLERANCE_LSB:
        raise ValueError(f"mean output {out_mean:+.4f} V is {mean_error:+.2f} LSB off the codes' mean {code_mean:+.3f}")

    _, square = mean_square(grid, values)
    return {"pp": float(values.max() - values.min()), "rms": math.sqrt(square), "high": float(values.max()),
            "low": float(values.min()), "mean_error_lsb": mean_error}


def stretch_number(text):
    """Stretch index; signoff passes a parameter given on its command line as 1.0."""
    value = float(text)
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"stretch {text} is not a whole number")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="stream.txt of the bench: time, vg, vout")
    parser.add_argument("codes", help="benches/code_stream_codes.txt")
    parser.add_argument("--stretch", type=stretch_number, required=True)
    args = parser.parse_args(argv)
    first, lead_in, codes = read_codes(args.codes, args.stretch)
    time, vg, vout = read_wave(args.wave)
    result = swing(time, vg, vout, lead_in, codes)
    measured = len(codes) - lead_in
    print(f"stretch {args.stretch}: samples {first + lead_in} to {first + len(codes) - 1} measured "
          f"after {lead_in} lead-in clocks, codes {min(codes[lead_in:])} to {max(codes[lead_in:])}")
    print(f"INP - INN over {measured} clocks: {result['high'] * 1e3:+.2f} to {result['low'] * 1e3:+.2f} mV, "
          f"output mean {result['mean_error_lsb']:+.3f} LSB off the codes")
    print(f"vg_rms_mv = {result['rms'] * 1e3:.3f}")
    print(f"vg_pp_mv = {result['pp'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"vg_swing: {error}", file=sys.stderr)
        sys.exit(1)
