#!/usr/bin/env python3
"""Start-up settling of the differential output against the operating point of the same deck."""

import argparse
import sys

import numpy as np

from ramp_levels import read_wave


def read_final(path):
    """The final value, one number on the line 'final = VALUE'."""
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "final":
                try:
                    final = float(value)
                except ValueError:
                    raise ValueError(f"{path}: final value {value.strip()!r} is not a number") from None
                if not np.isfinite(final) or final == 0:
                    raise ValueError(f"{path}: final value {final} is unusable")
                return final
    raise ValueError(f"{path}: no 'final =' line")


def settle_time(time, volts, final, band, stop):
    """Last moment before `stop` that the output is outside the band around `final`."""
    inside = time <= stop
    # ngspice's first point after a uic start is a fraction of a nanosecond in
    if time[0] > 1e-6 or time[-1] < stop:
        raise ValueError("waveform does not cover the settling window")
    tolerance = band * abs(final)
    outside = np.abs(volts[inside] - final) > tolerance
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= inside.sum():
        return float(stop)
    # crossing into the band, interpolated
    t0, t1 = time[last], time[last + 1]
    e0 = abs(volts[last] - final) - tolerance
    e1 = abs(volts[last + 1] - final) - tolerance
    return float(t0 + (t1 - t0) * e0 / (e0 - e1)) if e0 != e1 else float(t1)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("final")
    parser.add_argument("--band", type=float, default=0.01)
    parser.add_argument("--stop", type=float, required=True, help="end of the settling window (burst start)")
    parser.add_argument("--check", type=float, required=True, help="time the output must be in the band")
    args = parser.parse_args(argv)
    time, volts = read_wave(args.wave)
    final = read_final(args.final)
    settle = settle_time(time, volts, final, args.band, args.stop)
    at_check = float(np.interp(args.check, time, volts))
    in_band = abs(at_check - final) <= args.band * abs(final)
    print(f"final_v = {final:.5f}")
    print(f"check_v = {at_check:.5f}")
    print(f"check_in_band = {int(in_band)}")
    print(f"settle_us = {max(settle, args.check if not in_band else settle) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
