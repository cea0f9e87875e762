#!/usr/bin/env python3
"""Code sequence of the selector testbench and the outputs the DWA reference expects for it."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import modulator  # noqa: E402
import dwa_model  # noqa: E402

# four periods of 1 kHz at 3.072 MHz
SINE_SAMPLES = 4 * 3072
RANDOM_SAMPLES = 1024
RANDOM_SEED = 1


def stretches():
    """(name, codes) in the order they are played."""
    sine = [int(code) for code in modulator.modulate(modulator.sine(-1.0, 1000.0, SINE_SAMPLES))]
    half = len(sine) // 2
    clamp_high = list(range(14, 32)) + list(range(31, 13, -1))
    clamp_low = list(range(-14, -33, -1)) + list(range(-32, -13))
    alternation = [16, -16] * 32 + [31, -32] * 8 + [-16, 16] * 32
    every_code = list(range(-32, 32)) + list(range(31, -33, -1))
    rng = np.random.default_rng(RANDOM_SEED)
    random_codes = [int(code) for code in rng.integers(-32, 32, RANDOM_SAMPLES)]
    return [
        ("zeros", [0] * 16),
        ("sine", sine[:half]),
        ("clamp_high", clamp_high),
        ("zeros", [0] * 48),
        ("clamp_low", clamp_low),
        ("alternation", alternation),
        ("sine", sine[half:]),
        ("every_code", every_code),
        ("zeros", [0] * 48),
        ("random", random_codes),
    ]


def codes():
    return [code for _, stretch in stretches() for code in stretch]


def lines(sequence):
    """One line a clock: code, expected POS, expected NEG, in hex."""
    result = []
    for code, (pos, neg) in zip(sequence, dwa_model.select(sequence)):
        if not -32 <= code <= 31:
            raise ValueError(f"code {code} does not fit in six bits")
        result.append(f"{code & 0x3F:02x} {pos:04x} {neg:04x}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the selector testbench's vector file")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    vectors = lines(codes())
    with open(args.out, "w") as handle:
        handle.write("\n".join(vectors) + "\n")
    print(f"{len(vectors)} vectors in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
