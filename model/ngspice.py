"""Running ngspice decks and reading what they write."""

import math
import os
import re
import resource
import subprocess

import numpy as np

# ngspice's note when an operating point falls back to a transient
FALLBACK = "transient op started"
ERROR = re.compile(r"^\s*(Error|Fatal)\b", re.M | re.I)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.()\[\],@#-]*)\s*=\s*(\S+)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run(deck, folder, log_name, allow_fallback=False):
    """Run one deck in batch mode in `folder`; its log is kept beside it. Output text."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        handle.write(output)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"# {os.path.basename(deck)}: {seconds:.1f} s of CPU")
    if result.returncode != 0 or ERROR.search(output):
        raise RuntimeError(f"ngspice failed on {os.path.basename(deck)}, see {log}")
    if not allow_fallback and FALLBACK in output.lower():
        raise RuntimeError(f"an operating point of {os.path.basename(deck)} needed the transient fallback, see {log}")
    return output


def printed(text):
    """Every 'name = number' line, the last one of a name winning."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def figure(values, name):
    """One printed number, which must be there and finite."""
    if name not in values:
        raise ValueError(f"ngspice printed no {name}")
    if not math.isfinite(values[name]):
        raise ValueError(f"{name} is not finite")
    return values[name]


def read_raw(path):
    """Vector names and values (points x vectors) of an ASCII raw file with one real plot."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    position = 0
    while position < len(lines) and lines[position] != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no variable or point count") from error
    if "complex" in header.get("Flags", "") or points < 1:
        raise ValueError(f"{path}: not a real plot with points")
    if position + count + 1 >= len(lines) or lines[position + count + 1] != "Values:":
        raise ValueError(f"{path}: variable list does not end in Values:")

    names = []
    for number, line in enumerate(lines[position + 1:position + 1 + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(number):
            raise ValueError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])

    numbers = []
    for line in lines[position + count + 2:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            fields = fields[1:]
        if len(fields) != 1:
            raise ValueError(f"{path}: unparsed value line {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError as error:
            raise ValueError(f"{path}: unparsed value {fields[0]!r}") from error
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not finite")
    return names, values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name repeats")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed number") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}
