#!/usr/bin/env python3
"""Rerun a finished run's netlist in a second ngspice process with a control block of our own."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from nodesets import nodeset_lines, read_nodes
from settle import read_final

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|undefined parameter", re.I)


def netlist(text):
    """The deck without its control blocks and without its closing .end."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower().split(" ", 1)[0] if line.strip() else ""
        if word == ".control":
            if inside:
                raise ValueError("a .control inside a .control block")
            inside = True
        elif word == ".endc":
            if not inside:
                raise ValueError(".endc without .control")
            inside = False
        elif word == ".end":
            if inside:
                raise ValueError(".end inside a .control block")
            break
        elif not inside:
            kept.append(line)
    else:
        raise ValueError("the deck has no .end line")
    if not kept or kept[0].lstrip().startswith("."):
        raise ValueError("the deck has no title line")
    return kept


def write_deck(run_dir, control, name, start=None):
    """The run's netlist with the given control block, started from the node voltages in `start`."""
    deck = run_dir / name
    lines = netlist((run_dir / "run.sp").read_text())
    if start is not None:
        # KLU refuses a nodeset on a node whose matrix entry it did not allocate and aborts,
        # so the operating point runs on ngspice's default solver
        lines = [line for line in lines if line.strip().lower() not in (".option klu", ".options klu")]
        lines += ["", "* starting point: the node voltages at the end of the run"] + nodeset_lines(
            read_nodes(run_dir / start, 10.0), {})
    deck.write_text("\n".join(lines + ["", control.rstrip(), ".end", ""]))
    return deck


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", help="folder of the finished run, holding run.sp")
    parser.add_argument("control", help="file with the control block to run on the netlist")
    parser.add_argument("--deck", default="final.sp")
    parser.add_argument("--result", default="final.txt", help="file the control block writes, one line 'final = VALUE'")
    parser.add_argument("--start", help="wrnodev file of the run, whose node voltages start the operating point")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)
    init_dir = os.environ.get("SPICE_USERINIT_DIR")
    if not init_dir or not (Path(init_dir) / ".spiceinit").is_file():
        raise ValueError("SPICE_USERINIT_DIR does not hold the run's .spiceinit; the second run would parse differently")

    deck = write_deck(run_dir, Path(args.control).read_text(), args.deck, args.start)
    result = run_dir / args.result
    result.unlink(missing_ok=True)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text()
    found = failures(log)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise ValueError(f"second ngspice run failed ({reason}); see {log_path}")
    if not result.is_file():
        raise ValueError(f"the control block wrote no {result}; see {log_path}")
    read_final(result)
    print(f"final_op_fallback = {int('transient op' in log.lower())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"final_value: {error}", file=sys.stderr)
        sys.exit(1)
