#!/usr/bin/env python3
"""Operating points of a static bench against the state windows of benches/state_windows.txt."""

import argparse
import ast
import math
import re
import sys

CELLS = 16
STATES = {"any", "dump", "positive", "mixed"}
# ngspice's notes: one an analysis, one a rescued operating point, one a fallback
ANALYSIS = "Doing analysis at TEMP"
RESCUED = "stepping completed"
FALLBACK = "Transient op started"

OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
}


def dotted_name(node):
    """xcore.spp0 parses as an attribute chain; rebuild the node name."""
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        return f"{dotted_name(node.value)}.{node.attr}"
    raise ValueError("not a node name")


def parse_expression(text):
    """Arithmetic of numbers and node names, nothing else."""
    try:
        tree = ast.parse(text.lower(), mode="eval").body
    except SyntaxError as error:
        raise ValueError(f"unparsed expression {text!r}") from error
    check_tree(tree, text)
    return tree


def check_tree(node, text):
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        check_tree(node.left, text)
        check_tree(node.right, text)
    elif isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        check_tree(node.operand, text)
    elif isinstance(node, ast.Constant):
        if isinstance(node.value, bool) or not isinstance(node.value, (int, float)):
            raise ValueError(f"unparsed expression {text!r}")
    elif isinstance(node, (ast.Name, ast.Attribute)):
        dotted_name(node)
    else:
        raise ValueError(f"unparsed expression {text!r}")


def evaluate(node, values):
    if isinstance(node, ast.BinOp):
        return OPERATORS[type(node.op)](evaluate(node.left, values), evaluate(node.right, values))
    if isinstance(node, ast.UnaryOp):
        operand = evaluate(node.operand, values)
        return -operand if isinstance(node.op, ast.USub) else operand
    if isinstance(node, ast.Constant):
        return float(node.value)
    name = dotted_name(node)
    if name not in values:
        raise KeyError(name)
    return values[name]


def read_windows(path):
    """(state, label, quantity, low, high) for every line, {cell} expanded."""
    windows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 4 or fields[0] not in STATES:
                raise ValueError(f"{path}:{number}: unparsed window {text!r}")
            state, quantity, low, high = fields
            cells = range(CELLS) if "{cell}" in text else [None]
            for cell in cells:
                parts = [part.replace("{cell}", str(cell)) for part in (quantity, low, high)]
                try:
                    trees = [parse_expression(part) for part in parts]
                except ValueError as error:
                    raise ValueError(f"{path}:{number}: {error}") from error
                windows.append((state, parts[0], *trees))
    if not windows:
        raise ValueError(f"{path}: no windows")
    return windows


def node_name(text, scope):
    name = text.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        name = match.group(1)
    if scope and name.startswith(scope):
        name = name[len(scope):]
    return name


def read_state(path, scope=""):
    """The state the operating point should be in, and its node voltages."""
    state = None
    values = {}
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text:
                continue
            if state is None:
                fields = text.split()
                if len(fields) != 2 or fields[0] != "state" or fields[1] not in STATES - {"any"}:
                    raise ValueError(f"{path}: first line must name the state, found {text!r}")
                state = fields[1]
                continue
            name, equals, value = text.partition("=")
            if not equals or not name.strip():
                raise ValueError(f"{path}: unparsed line {text!r}")
            try:
                volts = float(value)
            except ValueError as error:
                raise ValueError(f"{path}: unparsed value in {text!r}") from error
            name = node_name(name, scope)
            if name in values:
                raise ValueError(f"{path}: {name} given twice")
            values[name] = volts
    if state is None:
        raise ValueError(f"{path}: empty")
    return state, values


def check(windows, state, values):
    """Messages for the windows of this state that the operating point misses."""
    misses = []
    for window_state, label, quantity, low, high in windows:
        if window_state not in ("any", state):
            continue
        try:
            numbers = [evaluate(tree, values) for tree in (quantity, low, high)]
        except KeyError as error:
            raise ValueError(f"node {error.args[0]} missing from the operating point") from error
        except ZeroDivisionError as error:
            raise ValueError(f"division by zero in the window of {label}") from error
        value, lower, upper = numbers
        if not all(math.isfinite(number) for number in numbers) or not lower <= value <= upper:
            misses.append(f"{label} = {value:.4g} V, window {lower:.4g} to {upper:.4g} V")
    return misses


def count_solutions(path):
    """Operating points in an ngspice log: all, through stepping, through the transient fallback."""
    counts = {ANALYSIS: 0, RESCUED: 0, FALLBACK: 0}
    with open(path, errors="replace") as handle:
        for line in handle:
            for note in counts:
                counts[note] += note.lower() in line.lower()
    return counts[ANALYSIS], counts[RESCUED], counts[FALLBACK]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("windows", help="benches/state_windows.txt")
    parser.add_argument("states", nargs="+", help="operating-point files written by the bench")
    parser.add_argument("--scope", default="", help="instance path of the bias lines, such as xdut.")
    parser.add_argument("--log", help="ngspice log of the run, searched for the transient fallback")
    args = parser.parse_args(argv)
    windows = read_windows(args.windows)
    scope = args.scope.lower()

    outside = 0
    for path in args.states:
        state, values = read_state(path, scope)
        misses = check(windows, state, values)
        outside += bool(misses)
        for miss in misses:
            print(f"{path}: {state} state, {miss}")

    failed = bool(outside)
    if args.log:
        solved, stepped, fallbacks = count_solutions(args.log)
        print(f"operating points in the log: {solved}, {stepped} through gmin or source stepping, "
              f"{fallbacks} through the transient fallback")
        # a fallback operating point leaves the drivers' latches at their metastable level
        if fallbacks or not solved:
            print("state check: the log shows the transient fallback or no analysis")
            failed = True
    print(f"state check: {len(args.states)} operating points, {outside} outside their windows")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"state_check: {error}", file=sys.stderr)
        sys.exit(1)
