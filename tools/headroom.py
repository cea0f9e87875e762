#!/usr/bin/env python3
"""Cell headroom at +16 on the extracted array with R_deg lengthened to its silicon value.

ngspice drops res_xhigh_po's temperature coefficient, so this bench lengthens every
degeneration resistor of the netlist it is given and lists V_DS - V_DSAT of every
conducting cell device, found in the flat extraction by its gate and its cell's nets.
"""

import argparse
import os
import re
import subprocess
import sys

RDEG_UM = 184.1
UNIT_UA = 3.125
CONDUCTING = {"pfet": ("VGP", "VCP", "SPP{cell}"), "nfet": ("VGN", "VCN", "SNN{cell}")}
SCHEMATICS = ["spice/bias_gen.sp", "spice/switch_driver.sp", "spice/tia.sp", "spice/ibadex.sp"]


def lengthen(text, scale):
    """Netlist with every res_xhigh_po of R_deg's length scaled; the count of lines changed."""
    changed = 0
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and any(word.startswith("sky130_fd_pr__res_xhigh_po") for word in words):
            match = re.search(r"\bl=([0-9.eE+-]+)", line)
            if not match:
                raise ValueError(f"res_xhigh_po without a length: {line!r}")
            length = float(match.group(1))
            if abs(length - RDEG_UM) < 0.01:
                line = line[:match.start(1)] + f"{length * scale:.4f}" + line[match.end(1):]
                changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def cell_devices(text, cells):
    """{(cell, role): [instance names]} for each conducting device of each cell in the flat array."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        model = words[5]
        kind = "pfet" if "pfet_g5v0d10v5" in model else "nfet" if "nfet_g5v0d10v5" in model else None
        if kind is None:
            continue
        drain, gate, source = words[1], words[2], words[3]
        for cell in range(cells):
            inner = f"xcell{cell}_"
            if not (drain.startswith(inner) or source.startswith(inner)):
                continue
            for role, name in enumerate(CONDUCTING[kind]):
                if gate == name.format(cell=cell):
                    found.setdefault((cell, kind, role), []).append(words[0].lower())
    missing = [(cell, kind, role) for cell in range(cells) for kind in CONDUCTING for role in range(3)
               if (cell, kind, role) not in found]
    if missing:
        raise ValueError(f"no extracted device for {len(missing)} cell roles, first {missing[0]}")
    return found


def margin_lines(found, instance):
    """Control lines that fold |V_DS| - |V_DSAT| of every device into margin_min and list it."""
    out = ["set margin_min = 100", 'echo "# V_DS - V_DSAT of the conducting devices at +16, volts" > margins.txt']
    for (cell, kind, role), names in sorted(found.items()):
        for name in names:
            device = f"@m.{instance}.{name}.msky130_fd_pr__{kind}_g5v0d10v5"
            out.append(f"let margin = abs({device}[vds]) - abs({device}[vdsat])")
            out.append(f'echo "cell{cell} {kind} {("main", "cascode", "switch")[role]} {name} $&margin" >> margins.txt')
            out.append("if margin < $margin_min\n  set margin_min = \"$&margin\"\nend")
    return "\n".join(out) + "\n"


def read_figure(output, name):
    for line in output.splitlines():
        left, _, right = line.partition("=")
        if left.strip() == name:
            return float(right)
    raise ValueError(f"the run printed no {name}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="the bench body: fixture and top, no control block")
    parser.add_argument("--scale", type=float, required=True)
    parser.add_argument("--cells", type=int, default=16)
    parser.add_argument("--instance", default="xdut.xcore.xarray")
    parser.add_argument("--stop-us", type=float, default=160, help="end of the power-up run, after the filter release")
    args = parser.parse_args(argv)
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    with open(netlist) as handle:
        text = handle.read()
    scaled, changed = lengthen(text, args.scale)
    # the dummy cells' resistors have the same length and are lengthened too
    if changed < 2 * args.cells:
        raise ValueError(f"{changed} degeneration resistors lengthened, expected at least {2 * args.cells}")
    found = cell_devices(text, args.cells)
    with open(os.path.join(folder, "array_silicon.spice"), "w") as handle:
        handle.write(scaled)
    with open(args.deck) as handle:
        body = handle.read()
    root = os.getcwd()
    deck = [f"IBADEX cell headroom, R_deg x {args.scale}", f".include {header}",
            f".include {os.path.join(folder, 'array_silicon.spice')}"]
    deck += [f".include {os.path.join(root, path)}" for path in SCHEMATICS]
    body = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {os.path.join(root, match.group(1))}", body, flags=re.M)
    # powered up from zero: an operating point that needs ngspice's transient fallback
    # leaves the hold-off timer short of its end and the filters shorted
    # KLU and a charge tolerance of 1e-13 C, as in the powerup bench, take about 40 % off the run
    deck += [f".param rdeg_silicon={args.scale}", body, ".save v(OUTP) v(OUTN) v(xdut.xbias.xcore.hold)",
             ".option klu", ".control", "set num_threads=1", "option chgtol=1e-13",
             f"tran 20n {args.stop_us}u 0 200n uic",
             margin_lines(found, args.instance).rstrip(),
             "let out_diff = v(OUTP) - v(OUTN)",
             f"meas tran out_end avg out_diff from={args.stop_us - 5}u to={args.stop_us}u",
             f"meas tran hold_end find v(xdut.xbias.xcore.hold) at={args.stop_us}u",
             "let unit_ua = 1e6 * out_end / 32 / 20e3",
             'echo "hold_end_v = $&hold_end"', 'echo "unit_current_ua = $&unit_ua"',
             'echo "vds_margin_min_v = $margin_min"', ".endc", ".end"]
    with open(os.path.join(folder, "headroom.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set ngbehavior=hsa\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "headroom.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise ValueError(f"ngspice failed, see {folder}/headroom.log")
    unit = read_figure(output, "unit_current_ua")
    margin = read_figure(output, "vds_margin_min_v")
    if margin >= 100:
        raise ValueError("no device margin was read")
    # the margins stand only for a bias that came up right and released its filters
    if read_figure(output, "hold_end_v") > 0.5:
        raise ValueError("the filter shorts are still held at the end of the run")
    if abs(unit / UNIT_UA - 1) > 0.02:
        raise ValueError(f"unit current {unit:.4f} uA is more than 2 % from {UNIT_UA} uA: the bias is wrong")
    print(f"unit_current_ua = {unit:.5f}")
    print(f"degeneration_resistors = {changed}")
    print(f"vds_margin_min_v = {margin:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
