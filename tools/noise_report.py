#!/usr/bin/env python3
"""Integrated output noise from ngspice's noise2 plot, with its largest contributors."""

import argparse
import bisect
import math
import re
import sys

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_totals(path):
    """Every onoise_total vector printed by 'print all', in volts rms."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip().startswith("onoise_total"):
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"unparsed line {line.strip()!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"unparsed value in {line.strip()!r}") from error
    if "onoise_total" not in values:
        raise ValueError(f"{path}: no onoise_total")
    return values


def check(values):
    """Names whose contribution is negative or not finite."""
    return sorted(name for name, value in values.items() if not math.isfinite(value) or value < 0)


def has_component(names, name):
    """Whether a sorted list holds a name that extends this one by _ or a dot."""
    for separator in ("_", "."):
        index = bisect.bisect_left(names, name + separator)
        if index < len(names) and names[index].startswith(name + separator):
            return True
    return False


def contributors(values):
    """Per-device totals: the vectors that have component vectors under them."""
    names = sorted(name for name in values if name != "onoise_total")
    devices = [name for name in names if has_component(names, name)]
    finite = [name for name in devices if math.isfinite(values[name])]
    ranked = sorted(finite, key=lambda name: values[name], reverse=True)
    return [(name[len("onoise_total") + 1:], values[name]) for name in ranked]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("totals", help="file written by 'print all' in the noise2 plot")
    parser.add_argument("--top", type=int, default=5)
    args = parser.parse_args(argv)
    values = read_totals(args.totals)
    bad = check(values)
    for name in bad[:args.top]:
        print(f"bad contribution: {name} = {values[name]}")
    for name, value in contributors(values)[:args.top]:
        print(f"contributor {name}: {value * 1e6:.3f} uVrms")
    total = values["onoise_total"]
    if bad:
        # the simulator's total leaves these devices out, so it is printed under another name
        print(f"total_without_bad_uvrms = {total * 1e6:.4f}")
        print(f"bad_contributions = {len(bad)}")
        return 1
    print(f"vout_uvrms = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"noise_report: {error}", file=sys.stderr)
        sys.exit(1)
