#!/usr/bin/env python3
"""Selector testbench and reset test in Icarus, printed as sign-off figures."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import selector_vectors  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
VECTOR_BENCH = os.path.join(ROOT, "tb", "selector_tb.sv")
RESET_BENCH = os.path.join(ROOT, "tb", "selector_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "selector.sv")


class BenchError(Exception):
    pass


def figures(text, names):
    """Counts printed as 'name = N', each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not run: {error}")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(bench, rtl, workdir, name, plusargs=()):
    """Compile one testbench with the RTL and run it; its output."""
    image = os.path.join(workdir, name + ".vvp")
    log = os.path.join(workdir, name + ".log")
    if os.path.exists(log):
        os.remove(log)
    run(["iverilog", "-g2012", "-o", image, bench, rtl], log)
    return run(["vvp", "-n", image, *plusargs], log)


def measure(workdir, rtl=RTL):
    vectors = selector_vectors.lines(selector_vectors.codes())
    path = os.path.join(workdir, "selector_vectors.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(vectors) + "\n")

    output = simulate(VECTOR_BENCH, rtl, workdir, "selector_tb", ["+vectors=" + path])
    vector = figures(output, ["failures", "checked"])
    if vector["checked"] != len(vectors):
        raise BenchError(f"the testbench checked {vector['checked']} of {len(vectors)} vectors")

    output = simulate(RESET_BENCH, rtl, workdir, "selector_reset_tb")
    reset = figures(output, ["checks", "failures", "unknown_outputs"])
    if reset["checks"] == 0:
        raise BenchError("the reset test made no check")

    return {
        "vector_failures": vector["failures"],
        "checked": vector["checked"],
        "reset_failures": reset["failures"],
        "reset_checks": reset["checks"],
        "unknown_outputs": reset["unknown_outputs"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the selector's Icarus benches")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=RTL)
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("no run folder: give --out or set SIGNOFF_DIR")
    os.makedirs(args.out, exist_ok=True)
    try:
        result = measure(args.out, args.rtl)
    except BenchError as error:
        print(f"selector bench: {error}", file=sys.stderr)
        return 1

    print(f"vector testbench: {result['vector_failures']} of {result['checked']} clocks wrong")
    print(f"reset test: {result['reset_failures']} of {result['reset_checks']} checks wrong")
    print(f"failures = {result['vector_failures'] + result['reset_failures']}")
    print(f"checked = {result['checked']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
