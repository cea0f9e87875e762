#!/usr/bin/env python3
"""Selector through the stock OpenROAD flow on sky130hd, with its slack and violations as sign-off figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "selector.sdc")
REPORT_TCL = os.path.join(ROOT, "flow", "report.tcl")

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("max_slew", "max_capacitance", "max_fanout", "setup_problems", "antenna_nets", "placement", "unrouted")
NUM_CORES = 2


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def read_report(text):
    """Slack by (corner, check) in ns, counts and area from the output of flow/report.tcl."""
    slack = {}
    counts = {}
    area = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "selector_report":
            continue
        if len(words) < 3:
            raise FlowError(f"short report line: {line.strip()}")
        if len(words) == 5 and words[1] == "slack":
            key = (words[2], words[3])
            if words[2] not in CORNERS or words[3] not in CHECKS:
                raise FlowError(f"unknown slack line: {line.strip()}")
            if key in slack:
                raise FlowError(f"slack at {key[0]} for {key[1]} reported twice")
            slack[key] = number(words[4], f"{key[1]} slack at {key[0]}")
        elif len(words) == 3 and words[1] in COUNTS:
            if words[1] in counts:
                raise FlowError(f"{words[1]} reported twice")
            if not re.fullmatch(r"\d+", words[2]):
                raise FlowError(f"{words[1]} is not a count: {words[2]!r}")
            counts[words[1]] = int(words[2])
        elif len(words) == 3 and words[1] == "area_um2":
            if area is not None:
                raise FlowError("area reported twice")
            area = number(words[2], "area")
        elif words[1] != "die_um":
            raise FlowError(f"unknown report line: {line.strip()}")
    missing = [f"{check} slack at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    missing += [name for name in COUNTS if name not in counts]
    if area is None:
        missing.append("area")
    if missing:
        raise FlowError("not reported: " + ", ".join(missing))
    return slack, counts, area


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def route_violations(log_text):
    """Violations after the last iteration of the detailed router."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not found:
        raise FlowError("the detailed-route log gives no violation count")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"the detailed-route violation count is garbled: {found[-1]!r}")
    return int(found[-1])


def route_drc_markers(report_text):
    """Markers in the detailed router's DRC report, which is empty when the routing is clean."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def klayout_markers(lyrdb_text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report cannot be read: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def run(command, log, env=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise FlowError(f"{command[0]} did not finish: {error}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def flow_settings(make, names):
    """Values that the flow's own Makefile gives these variables."""
    output = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"the flow's Makefile cannot be read: {output.stderr.strip()}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow does not set " + ", ".join(missing))
    return values


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    run(make + ["finish"], os.path.join(work, "finish.log"))
    run(make + ["drc"], os.path.join(work, "drc.log"))

    settings = flow_settings(make, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    env = dict(os.environ, SELECTOR_SDC=SDC, **{name: settings[name] for name in
                                                ("RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")})
    report_log = os.path.join(work, "report.log")
    run(["openroad", "-no_init", "-no_splash", "-exit", REPORT_TCL], report_log, env)
    return settings, report_log


def measure(settings, report_log):
    slack, counts, area = read_report(read_text(report_log))
    if counts["setup_problems"]:
        raise FlowError(f"check_setup finds the constraints incomplete, see {report_log}")

    routing = max(route_violations(read_text(os.path.join(settings["LOG_DIR"], "5_2_route.log"))),
                  route_drc_markers(read_text(os.path.join(settings["REPORTS_DIR"], "5_route_drc.rpt"))))
    klayout = klayout_markers(read_text(os.path.join(settings["REPORTS_DIR"], "6_drc.lyrdb")))
    parts = {
        "routing DRC": routing,
        "KLayout DRC": klayout,
        "antenna nets": counts["antenna_nets"],
        "slew": counts["max_slew"],
        "capacitance": counts["max_capacitance"],
        "fanout": counts["max_fanout"],
        "placement": counts["placement"],
        "unrouted": counts["unrouted"],
    }
    return slack, parts, area


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the selector through the OpenROAD flow")
    default_work = os.path.join(os.environ["SIGNOFF_DIR"], "orfs") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "flow")
    parser.add_argument("--work", default=default_work, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        slack, parts, area = measure(*run_flow(os.path.abspath(args.work)))
    except FlowError as error:
        print(f"selector flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack[(corner, 'setup')]:.3f} ns, hold slack {slack[(corner, 'hold')]:.3f} ns")
    print("violations by kind: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"violations = {sum(parts.values())}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
