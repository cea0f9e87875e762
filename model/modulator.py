#!/usr/bin/env python3
"""Second-order 33-level delta-sigma modulator that drives the DAC."""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 3.072e6
LEVELS = 33
FULL_SCALE = 16


def modulate(x):
    """Codes -16..+16 for input x in codes (full scale 16), NTF (1 - z^-1)^2.

    Error-feedback form: v[n] = x[n] - 2 q[n-1] + q[n-2], y[n] = round(v[n]), q[n] = y[n] - v[n],
    so y = x + (1 - z^-1)^2 q.
    """
    x = np.asarray(x, dtype=float)
    codes = [0] * len(x)
    q1 = q2 = 0.0
    # plain floats in the loop: numpy scalars make it five times slower
    for n, sample in enumerate(x.tolist()):
        v = sample - 2.0 * q1 + q2
        y = math.floor(v + 0.5)
        if abs(y) > FULL_SCALE:
            raise ValueError(f"modulator overload at sample {n}: quantizer input {v:.3f}")
        q2, q1 = q1, y - v
        codes[n] = y
    return np.array(codes, dtype=int)


def sine(level_dbfs, frequency_hz, samples, clock_hz=CLOCK_HZ):
    """Sine in codes at level_dbfs against a full-scale peak of 16 codes."""
    n = np.arange(samples)
    return FULL_SCALE * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * frequency_hz / clock_hz * n)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the modulator's codes for a sine, one a line")
    parser.add_argument("--level-dbfs", type=float, default=-1.0)
    parser.add_argument("--frequency", type=float, default=1000.0)
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    if args.samples <= 0:
        parser.error("--samples must be positive")
    for code in modulate(sine(args.level_dbfs, args.frequency, args.samples)):
        print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
