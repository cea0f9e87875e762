#!/usr/bin/env python3
"""Levels of the 33-code ramp: settled output per code, end-point line and full scale."""

import argparse
import math
import sys

import numpy as np

LSB_TOLERANCE = 0.25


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


def window_mean(time, volts, start, stop):
    """Time-weighted mean of a piecewise-linear waveform between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.3e} .. {stop:.3e} outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, volts)
    return float(np.trapezoid(values, grid) / (stop - start))


def levels(time, volts, start, period, clocks_per_code, codes, average_clocks, latency_clocks,
           last_clocks=None):
    """Mean output over the last average_clocks of each code, shifted by the latency.

    The last code may be held longer (last_clocks) so that the full-scale end point is settled.
    """
    result = []
    for index, _ in enumerate(codes):
        clocks = (index + 1) * clocks_per_code
        if index == len(codes) - 1 and last_clocks is not None:
            clocks = index * clocks_per_code + last_clocks
        end = start + clocks * period + latency_clocks * period
        result.append(window_mean(time, volts, end - average_clocks * period, end))
    return np.array(result)


def judge(codes, values):
    """Full scale, LSB, and how many levels lie within a quarter LSB of the end-point line."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 2 or codes[0] == codes[-1]:
        raise ValueError("need two distinct end codes")
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    line = values[0] + slope * (codes - codes[0])
    error_lsb = (values - line) / slope
    full_scale = float(slope * max(abs(codes[0]), abs(codes[-1])))
    within = int(np.sum(np.abs(error_lsb) <= LSB_TOLERANCE))
    return full_scale, slope, error_lsb, within


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--start", type=float, required=True, help="time the first code is sampled")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--clocks-per-code", type=int, default=8)
    parser.add_argument("--first", type=int, default=-16)
    parser.add_argument("--last", type=int, default=16)
    parser.add_argument("--average-clocks", type=float, default=3)
    parser.add_argument("--latency-clocks", type=float, default=2)
    parser.add_argument("--last-clocks", type=int, help="clocks the last code is held (default: as the others)")
    args = parser.parse_args(argv)
    codes = list(range(args.first, args.last + 1))
    time, volts = read_wave(args.wave)
    values = levels(time, volts, args.start, args.period, args.clocks_per_code, codes,
                    args.average_clocks, args.latency_clocks, args.last_clocks)
    full_scale, slope, error_lsb, within = judge(codes, values)
    if slope <= 0:
        print(f"ramp falls: slope {slope:.4g} V a code", file=sys.stderr)
    for code, value, error in zip(codes, values, error_lsb):
        print(f"code {code:+3d}: {value:+.5f} V, {error:+.3f} LSB")
    print(f"lsb_mv = {slope * 1e3:.4f}")
    print(f"worst_inl_lsb = {float(np.max(np.abs(error_lsb))):.4f}")
    print(f"levels_ok = {within if slope > 0 else 0}")
    print(f"fullscale_v = {full_scale:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"ramp_levels: {error}", file=sys.stderr)
        sys.exit(1)
