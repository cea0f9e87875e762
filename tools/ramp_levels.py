#!/usr/bin/env python3
"""Levels of the 33-code ramp, extrapolated to their settled values, against the end-point line."""

import argparse
import sys

import numpy as np

LSB_TOLERANCE = 0.25

# ngspice's notes: one for every analysis, one where the operating point fell back to a transient
ANALYSIS = "doing analysis at temp"
FALLBACK = "transient op started"


def read_wave(path):
    """Time and differential output from a two-column wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled waveform") from error
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected time and one voltage, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: waveform is not finite")
    time, volts = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, volts


def check_log(path):
    """Refuse a run whose operating point came from the transient fallback: XSPICE sources lose their first
    events there, so the selector is never reset and the ramp means nothing."""
    with open(path, errors="replace") as handle:
        text = handle.read().lower()
    if ANALYSIS not in text:
        raise ValueError(f"{path}: no analysis in the log")
    if FALLBACK in text:
        raise ValueError(f"{path}: the operating point fell back to a transient one")


def window_mean(time, volts, start, stop):
    """Time-weighted mean of a piecewise-linear waveform between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.3e} .. {stop:.3e} outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, volts)
    return float(np.trapezoid(values, grid) / (stop - start))


def settled(first, second, third, floor, max_ratio):
    """Settled value from three averages over consecutive whole clock periods (Aitken's delta-squared).

    Returns (value, True) or, where the averages do not shrink geometrically fast enough, (third, False).
    """
    step = third - second
    if abs(step) <= floor:
        return third, True
    previous = second - first
    if previous == 0:
        return third, False
    ratio = step / previous
    if not -max_ratio <= ratio <= max_ratio:
        return third, False
    return third + step * ratio / (1 - ratio), True


def levels(time, volts, start, period, clocks_per_code, codes, latency_clocks, floor, max_ratio):
    """Settled level, last-period average and extrapolation flag of every code.

    Code k is sampled at start + k * clocks_per_code * period, and its three windows are the last whole
    periods before the next code reaches the switches, latency_clocks after that code's own edge.
    """
    if clocks_per_code < 3:
        raise ValueError("need at least three clocks a code for three whole-period windows")
    values, raw, good = [], [], []
    for index, _ in enumerate(codes):
        end = start + ((index + 1) * clocks_per_code + latency_clocks) * period
        averages = [window_mean(time, volts, end - (3 - offset) * period, end - (2 - offset) * period)
                    for offset in range(3)]
        value, ok = settled(*averages, floor, max_ratio)
        values.append(value)
        raw.append(averages[-1])
        good.append(ok)
    return np.array(values), np.array(raw), np.array(good)


def judge(codes, values):
    """Full scale, LSB, each level's distance from the end-point line in LSB, and how many are within tolerance."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 2 or codes[0] == codes[-1]:
        raise ValueError("need two distinct end codes")
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if slope == 0:
        raise ValueError("end points are equal, no line to judge against")
    line = values[0] + slope * (codes - codes[0])
    error_lsb = (values - line) / slope
    full_scale = float(slope * max(abs(codes[0]), abs(codes[-1])))
    within = int(np.sum(np.abs(error_lsb) <= LSB_TOLERANCE))
    return full_scale, slope, error_lsb, within


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--start", type=float, required=True, help="time the first measured code is sampled")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--clocks-per-code", type=int, default=4)
    parser.add_argument("--first", type=int, default=-16)
    parser.add_argument("--last", type=int, default=16)
    parser.add_argument("--latency-clocks", type=float, default=0.45,
                        help="end of a code's last window after its sampling edge, less one code")
    parser.add_argument("--floor", type=float, default=1e-5,
                        help="change between the last two averages, in volts, below which a level counts as settled")
    parser.add_argument("--max-ratio", type=float, default=0.8,
                        help="largest ratio of successive changes that is still extrapolated")
    parser.add_argument("--log", help="ngspice log of the run, refused if its operating point was not solved directly")
    args = parser.parse_args(argv)
    if args.log:
        check_log(args.log)
    codes = list(range(args.first, args.last + 1))
    time, volts = read_wave(args.wave)
    values, raw, good = levels(time, volts, args.start, args.period, args.clocks_per_code, codes,
                               args.latency_clocks, args.floor, args.max_ratio)
    full_scale, slope, error_lsb, within = judge(codes, values)
    _, _, raw_error_lsb, _ = judge(codes, raw)
    within -= int(np.sum(~good & (np.abs(error_lsb) <= LSB_TOLERANCE)))
    if slope <= 0:
        print(f"ramp falls: slope {slope:.4g} V a code", file=sys.stderr)
        within = 0
    for code, value, last, ok, error in zip(codes, values, raw, good, error_lsb):
        note = "" if ok else ", not settling"
        print(f"code {code:+3d}: {value:+.5f} V, lag {(value - last) / slope:+.3f} LSB, {error:+.3f} LSB{note}")
    print(f"lsb_mv = {slope * 1e3:.4f}")
    print(f"worst_lag_lsb = {float(np.max(np.abs(values - raw))) / abs(slope):.4f}")
    print(f"unextrapolated_inl_lsb = {float(np.max(np.abs(raw_error_lsb))):.4f}")
    print(f"unsettled_levels = {int(np.sum(~good))}")
    print(f"worst_inl_lsb = {float(np.max(np.abs(error_lsb))):.4f}")
    print(f"levels_ok = {within}")
    print(f"fullscale_v = {full_scale:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"ramp_levels: {error}", file=sys.stderr)
        sys.exit(1)
