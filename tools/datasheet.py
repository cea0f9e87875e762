#!/usr/bin/env python3
"""Datasheet tables and curves from one sign-off run of signoff/ibadex.toml."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
SOURCES = {
    "model": "model",
    "selector": "RTL in Icarus",
    "flow": "routed selector",
}
NETLISTS = {
    "layout": "transistors, extracted array",
    "schematic": "transistors, extracted array",
    "configured": "transistors, extracted array",
}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RAMP_LINE = re.compile(r"^code\s+(?P<code>[+-]?\d+):\s+(?P<volts>[+-]?[\d.]+) V, lag [+-]?[\d.]+ LSB, "
                       r"(?P<inl>[+-]?[\d.]+) LSB$")


def read_rows(config):
    """[(name, about, figure, stretch)] of every [[spec]] row, the included limits first."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        for include in ([data["include"]] if isinstance(data["include"], str) else data["include"]):
            rows += read_rows(include)
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec["about"], spec["figure"], bool(spec.get("stretch"))))
    return rows


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv; an unreadable value is an error."""
    result = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line['value']!r} of row {line['row']}") from None
            result.setdefault(line["row"], []).append((line["where"].strip(), value, line["netlist"].strip()))
    if not result:
        raise ValueError(f"{path}: no values")
    return result


def read_table(path):
    """{about: {column: text}} from the sign-off's own table.md."""
    table = {}
    lines = Path(path).read_text().splitlines()
    if not lines or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_COLUMNS:
        raise ValueError(f"{path}: not a sign-off table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}: unparsed line {line!r}")
        table[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return table


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def summary(values):
    """(least, typical, greatest) of a row: typical is the tt value, or the mean of its tt entries."""
    numbers = [value for _, value, _ in values]
    typical = [value for where, value, _ in values if corner_of(where) == "tt"]
    typ = sum(typical) / len(typical) if typical else None
    return min(numbers), typ, max(numbers)


def source(figure, values):
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    kinds = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in values})
    return ", ".join(kinds)


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def dynamic_range_table(values, reference_v=2.0):
    """Markdown table of the dynamic range at each corner: from the zero-code noise alone, and as the
    model measures it with a -60 dBFS tone (worst mismatch sample), both against reference_v peak."""
    noise = {corner_of(where): value for where, value, _ in values.get("noise", [])}
    measured = {}
    for where, value, _ in values.get("dynamic_range", []):
        corner = corner_of(where)
        measured[corner] = min(value, measured.get(corner, value))
    lines = ["| Corner | Zero-code noise (uVrms) | From the zero-code noise (dB) | At -60 dBFS, worst sample (dB) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in noise or corner not in measured:
            raise ValueError(f"no zero-code noise or dynamic range at {corner}")
        if not noise[corner] > 0:
            raise ValueError(f"zero-code noise at {corner} is not positive")
        static = 20 * math.log10(reference_v / math.sqrt(2) / (noise[corner] * 1e-6))
        lines.append(f"| {corner} | {noise[corner]:.2f} | {static:.1f} | {measured[corner]:.1f} |")
    return "\n".join(lines)


def rows_table(rows, values, table):
    """Markdown table of every row; a row that the run did not measure says so."""
    lines = ["| Parameter | Limit | Min | Typ | Max | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, about, figure, stretch in rows:
        judged = table.get(about)
        if judged is None:
            raise ValueError(f"row {name} is not in the sign-off table")
        measured = values.get(name, [])
        if measured:
            least, typ, greatest = summary(measured)
            where = source(figure, measured)
        else:
            least = typ = greatest = None
            where = SOURCES.get(figure.split(".")[0], "")
        status = judged["Status"] or "not measured"
        lines.append(f"| {about} | {judged['Limit']} | {number(least)} | {number(typ)} | {number(greatest)} "
                     f"| {judged['Unit']} | {where} | {status} |")
    return "\n".join(lines)


def unmet(table):
    """About texts of the rows that are neither met nor a met stretch row."""
    return [about for about, row in table.items() if not row["Status"].startswith("met")]


def read_pending(path, config_name):
    """{row: reason} of the pending list's rows of this configuration's spec check."""
    reasons = {}
    prefix = f"{config_name}:spec:"
    for line in Path(path).read_text().splitlines():
        if line.startswith(prefix):
            key, _, reason = line.partition(" ")
            reasons[key[len(prefix):]] = reason.strip()
    return reasons


def read_ramp(path):
    """[(code, volts, inl_lsb)] from the conversion bench's post log."""
    levels = []
    for line in Path(path).read_text().splitlines():
        match = RAMP_LINE.match(line.strip())
        if match:
            levels.append((int(match["code"]), float(match["volts"]), float(match["inl"])))
    if len(levels) != 33 or sorted(code for code, _, _ in levels) != list(range(-16, 17)):
        raise ValueError(f"{path}: expected the 33 levels -16 to +16, found {len(levels)}")
    return sorted(levels)


def read_columns(path, columns=2):
    """Columns of a wrdata file as lists of floats."""
    data = [[] for _ in range(columns)]
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) < columns:
            raise ValueError(f"{path}: short line {line!r}")
        for column in range(columns):
            value = float(fields[column])
            if not math.isfinite(value):
                raise ValueError(f"{path}: not finite {line!r}")
            data[column].append(value)
    if not data[0]:
        raise ValueError(f"{path}: empty")
    return data


def plots(run, out):
    """The datasheet's curves as small PNGs; every input must be there."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(run) / "spec"
    made = []

    def figure():
        fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
        axis.grid(True, which="both", alpha=0.3)
        return fig, axis

    def save(fig, name):
        path = Path(out) / name
        fig.tight_layout()
        fig.savefig(path, metadata={"Software": "tools/datasheet.py"})
        plt.close(fig)
        made.append(path)

    fig, axis = figure()
    for corner in CORNERS:
        frequency, density = read_columns(spec / "noise" / corner / "noise_density.txt")
        axis.loglog(frequency, [1e9 * value for value in density], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_title("Zero-code output noise density, differential")
    axis.legend()
    save(fig, "datasheet_noise.png")

    fig, axis = figure()
    for corner in CORNERS:
        levels = read_ramp(spec / "conversion" / corner / "post.log")
        axis.plot([code for code, _, _ in levels], [inl for _, _, inl in levels], marker=".", label=corner)
    axis.set_xlabel("Code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("Ramp INL against the end-point line")
    axis.legend()
    save(fig, "datasheet_inl.png")

    fig, axis = figure()
    for corner in CORNERS:
        time, vdiff = read_columns(spec / "startup" / corner / "startup.txt")
        axis.plot([1e6 * t for t in time], vdiff, label=corner)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("Start-up at code +16, supplies from 0 V")
    axis.legend()
    save(fig, "datasheet_startup.png")

    fig, axis = figure()
    frequency, level = read_columns(spec / "model" / "tt" / "spectrum.txt")
    axis.semilogx(frequency, level, linewidth=0.6)
    axis.set_xlim(20, 1.536e6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title("Model output spectrum, 1 kHz at -1 dBFS, tt")
    save(fig, "datasheet_thdn.png")
    return made


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/ibadex")
    parser.add_argument("--config", default="signoff/ibadex.toml")
    parser.add_argument("--template", default="doc/datasheet.template.md")
    parser.add_argument("--run-name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", help="folder for the curves; none are drawn without it")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    spec = Path(args.run) / "spec"
    rows = read_rows(args.config)
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    open_rows = unmet(table)
    names = {about: name for name, about, _, _ in rows}
    reasons = read_pending(args.pending, Path(args.config).stem)
    unmet_text = "\n".join(f"- {about}: {table[about]['Status']}."
                            + (f" Open item: {reasons[names[about]]}." if names.get(about) in reasons else "")
                            for about in open_rows) or "Every row is met."
    text = Path(args.template).read_text()
    for key, value in (("{run}", args.run_name), ("{rows}", rows_table(rows, values, table)),
                       ("{dynamic}", dynamic_range_table(values)), ("{unmet}", unmet_text)):
        if key not in text:
            raise ValueError(f"{args.template}: no {key}")
        text = text.replace(key, value)
    header = f"<!-- generated by tools/datasheet.py from {args.template} and {args.run_name} -->\n"
    Path(args.out).write_text(header + text)
    if args.plots:
        for path in plots(args.run, args.plots):
            print(f"wrote {path}")
    print(f"wrote {args.out}: {len(rows)} rows, {len(open_rows)} not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
