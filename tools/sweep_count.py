#!/usr/bin/env python3
"""Count the mismatch samples of a sweep row that came up right, corner by corner."""

import argparse
import csv
import re
import sys

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+) sample (?P<sample>\d+)$")


def read_row(path, row):
    """{corner: {sample: value}} for one row of a values.csv; a sample listed twice is an error."""
    result = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"].strip())
            if not match:
                raise ValueError(f"{path}: unparsed place {line['where']!r}")
            corner, sample = match["corner"], int(match["sample"])
            samples = result.setdefault(corner, {})
            if sample in samples:
                raise ValueError(f"{path}: {corner} sample {sample} listed twice")
            try:
                samples[sample] = float(line["value"])
            except ValueError:
                samples[sample] = None
    if not result:
        raise ValueError(f"{path}: no samples of row {row}")
    return result


def count(rows, expected, minimum):
    """(corner, right, expected) for each corner; a missing or unreadable sample is not right."""
    table = []
    for corner in sorted(rows):
        values = rows[corner]
        right = sum(1 for sample in range(1, expected + 1)
                    if values.get(sample) is not None and values[sample] >= minimum)
        table.append((corner, right, expected))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--min", type=float, default=1.0, help="a sample at or above this came up right")
    parser.add_argument("--corners", nargs="*", help="corners that must be present")
    args = parser.parse_args(argv)
    rows = read_row(args.values, args.row)
    missing = sorted(set(args.corners or []) - set(rows))
    table = count(rows, args.samples, args.min)
    for corner, right, expected in table:
        print(f"{corner}: {right} of {expected} came up right")
    for corner in missing:
        print(f"{corner}: no samples")
    return 0 if not missing and all(right == expected for _, right, expected in table) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"sweep_count: {error}", file=sys.stderr)
        sys.exit(2)
