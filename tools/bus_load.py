#!/usr/bin/env python3
"""Extracted capacitance on named nets of one subcircuit, from a SPICE netlist."""

import argparse
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?[a-z]*$", re.IGNORECASE)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"capacitance '{text}' is not a number")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if value < 0:
        raise ValueError(f"negative capacitance '{text}'")
    return value


def statements(lines):
    """Logical lines, continuations joined, comments dropped."""
    current = None
    for line in lines:
        line = line.rstrip("\n")
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise ValueError("continuation line with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


def capacitors(lines, subckt):
    """(node, node, farads) of every capacitor inside `subckt`."""
    found = []
    inside = seen = False
    for statement in statements(lines):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line too short: {statement}")
            found.append((words[1], words[2], farads(words[3])))
    if not seen:
        raise ValueError(f"no subcircuit {subckt}")
    if not found:
        raise ValueError(f"subcircuit {subckt} holds no capacitor")
    return found


def bus_load(caps, nets):
    """Capacitance on each net, and on all of them with every capacitor counted once."""
    per_net = {net: 0.0 for net in nets}
    total = 0.0
    for a, b, value in caps:
        touched = {a, b} & per_net.keys()
        for net in touched:
            per_net[net] += value
        if touched:
            total += value
    missing = [net for net, value in per_net.items() if value == 0]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return per_net, total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--nets", required=True, nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            caps = capacitors(handle, args.subckt)
        per_net, total = bus_load(caps, args.nets)
    except (OSError, ValueError) as error:
        print(f"bus_load: {error}", file=sys.stderr)
        return 1
    for net, value in per_net.items():
        print(f"{net.lower()}_ff = {value * 1e15:.2f}")
    print(f"bus_ff = {total * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
