#!/usr/bin/env python3
"""Unit-current spread from the per-cell output steps of the matching bench."""

import argparse
import sys

import numpy as np


def read_units(path, cells):
    """Output step of each cell, from lines 'unit INDEX VALUE'."""
    steps = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[0] != "unit":
                raise ValueError(f"unparsed line {line.strip()!r}")
            index, value = int(words[1]), float(words[2])
            if index in steps:
                raise ValueError(f"cell {index} listed twice")
            steps[index] = value
    if sorted(steps) != list(range(cells)):
        raise ValueError(f"expected cells 0..{cells - 1}, got {sorted(steps)}")
    values = np.array([steps[index] for index in range(cells)])
    if not np.all(np.isfinite(values)):
        raise ValueError("a cell step is not finite")
    return values


def spread(values):
    """Mean, sample sigma in percent of the mean, and the worst cell's error in percent."""
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"mean step {mean:.4g} is not positive: cells steer the wrong way or not at all")
    sigma = float(np.std(values, ddof=1)) / mean * 100
    worst = int(np.argmax(np.abs(values - mean)))
    return mean, sigma, worst, (values[worst] - mean) / mean * 100


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("units")
    parser.add_argument("--cells", type=int, default=16)
    args = parser.parse_args(argv)
    mean, sigma, worst, error = spread(read_units(args.units, args.cells))
    print(f"unit_mv = {mean * 1e3:.5f}")
    print(f"worst_cell = {worst}")
    print(f"worst_cell_pct = {error:.4f}")
    print(f"unit_sigma_pct = {sigma:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"unit_sigma: {error}", file=sys.stderr)
        sys.exit(1)
