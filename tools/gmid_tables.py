#!/usr/bin/env python3
"""gm/ID and delay tables for the g5v0d10v5 devices, simulated in ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

LIB = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 10.0
CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]
MIN_DENSITY = 1e-11

GMID_HEAD = """* gm/ID sweep {corner} {temp}C
.lib {lib} {corner}
.temp {temp}
vgn gn 0 0
egp gp 0 gn 0 -1
vdn dn 0 1
vdp dp 0 -1
"""

GMID_DEVICE = ("xm{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={w} l={l} "
               "ad={ad} as={ad} pd={pd} ps={pd}\n")

DELAY_HEAD = """* thick-oxide inverter delay {corner} {temp}C
.lib {lib} {corner}
.temp {temp}
"""

DELAY_STAGE = """vdd{index} vdd{index} 0 {vdd}
vin{index} in{index} 0 pulse(0 {vdd} 1n 0.2n 0.2n 5n 10n)
xmp{index} out{index} in{index} vdd{index} vdd{index} sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={adp} as={adp} pd={pdp} ps={pdp}
xmn{index} out{index} in{index} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={adn} as={adn} pd={pdn} ps={pdn}
cl{index} out{index} 0 {cload}f
"""

DELAY_MEASURE = """meas tran tphl{index} trig v(in{index}) val={half} rise=1 targ v(out{index}) val={half} fall=1
meas tran tplh{index} trig v(in{index}) val={half} fall=1 targ v(out{index}) val={half} rise=1
echo "result tphl{index} = $&tphl{index}"
echo "result tplh{index} = $&tplh{index}"
"""

def junction(width):
    return width * 0.29, 2 * (width + 0.29)


def run_ngspice(deck_text, workdir):
    deck = os.path.join(workdir, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def read_sweep(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no sweep data")
    header = lines[0]
    if header[1:] != names:
        raise ValueError(f"{path}: unexpected columns {header}")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: garbled data") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled data")
    return {name: data[:, i] for i, name in enumerate(header)}


def gmid_rows(vgs, drain, gm, gds, cgg, length, width, vds):
    """Table rows, one for each gate voltage where the device conducts."""
    rows = []
    for gate, current, trans, output, capacitance in zip(vgs, drain, gm, gds, cgg):
        if current / width < MIN_DENSITY or trans <= 0:
            continue
        intrinsic = trans / output if output > 0 else float("inf")
        ft = trans / (2 * math.pi * capacitance) if capacitance > 0 else float("inf")
        rows.append((length, vds, gate + 0.0, current / width, trans / current, intrinsic, ft))
    if not rows:
        raise ValueError("the device never conducted")
    return rows


def width_for(table, length, gm_id, current):
    """Width that carries `current` at `gm_id` for the listed length, by log interpolation."""
    rows = [row for row in table if abs(row[0] - length) < 1e-9]
    if not rows:
        raise ValueError(f"no rows at L = {length}")
    rows.sort(key=lambda row: row[4])
    ratios = np.array([row[4] for row in rows])
    density = np.array([row[3] for row in rows])
    if not ratios[0] <= gm_id <= ratios[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratios[0]:.2f} .. {ratios[-1]:.2f}")
    log_density = np.interp(gm_id, ratios, np.log(density))
    return current / math.exp(log_density)


def parse_delays(text, count):
    values = {}
    for match in re.finditer(r"^result (tphl|tplh)(\d+) = (\S+)\s*$", text, re.M):
        try:
            values[(match.group(1), int(match.group(2)))] = float(match.group(3))
        except ValueError as error:
            raise ValueError(f"unparsed delay {match.group(0)!r}") from error
    pairs = []
    for index in range(count):
        tphl = values.get(("tphl", index))
        tplh = values.get(("tplh", index))
        if tphl is None or tplh is None:
            raise ValueError(f"delay measure {index} missing")
        if not (math.isfinite(tphl) and math.isfinite(tplh)) or tphl <= 0 or tplh <= 0:
            raise ValueError(f"delay measure {index} not positive")
        pairs.append((tphl, tplh))
    return pairs


DEVICES = (("nfet_g5v0d10v5", "dn", "gn", 1.0), ("pfet_g5v0d10v5", "dp", "gp", -1.0))


def make_gmid(lib, outdir):
    for corner, temp in CORNERS:
        ad, pd = junction(WIDTH)
        deck = GMID_HEAD.format(corner=corner, temp=temp, lib=lib)
        saves, lets, names = [], [], []
        index = 0
        for device, drain, gate, _ in DEVICES:
            for length in LENGTHS:
                deck += GMID_DEVICE.format(index=index, drain=drain, gate=gate, device=device,
                                           w=WIDTH, l=length, ad=ad, pd=pd)
                for quantity in ("id", "gm", "gds", "cgg"):
                    saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]")
                    lets.append(f"let {quantity}{index} = abs(@m.xm{index}.msky130_fd_pr__{device}[{quantity}])")
                    names.append(f"{quantity}{index}")
                index += 1
        with tempfile.TemporaryDirectory() as work:
            out = os.path.join(work, "sweep.txt")
            deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            deck += "option numdgt=7\nsave " + " ".join(saves) + "\n"
            deck += "dc vgn 0 3 0.02\n" + "\n".join(lets) + "\n"
            deck += f"wrdata {out} " + " ".join(names) + "\n.endc\n.end\n"
            run_ngspice(deck, work)
            sweep = read_sweep(out, names)
        vgs = sweep[list(sweep)[0]]
        index = 0
        for device, _, _, vds in DEVICES:
            table = []
            for length in LENGTHS:
                table += gmid_rows(vgs * (1 if vds > 0 else -1), sweep[f"id{index}"],
                                   sweep[f"gm{index}"], sweep[f"gds{index}"], sweep[f"cgg{index}"],
                                   length, WIDTH, vds)
                index += 1
            name = os.path.join(outdir, f"gmid_{device}_{corner}_{temp}C.csv")
            with open(name, "w") as handle:
                handle.write("# generated by tools/gmid_tables.py; do not edit\n")
                handle.write("l_um,vds_v,vgs_v,id_per_w_a_um,gm_id_per_v,gm_gds,ft_hz\n")
                for row in table:
                    handle.write("{:.2f},{:.1f},{:.2f},{:.4e},{:.3f},{:.1f},{:.3e}\n".format(*row))


DELAY_CASES = [(vdd, wn, wp, cload) for vdd in (1.8, 2.3)
               for wn, wp in ((0.75, 2.0), (1.5, 4.0), (3.0, 8.0)) for cload in (10, 30, 100)]


def make_delay(lib, outdir):
    name = os.path.join(outdir, "delay_inverter_g5v0d10v5.csv")
    with open(name, "w") as handle:
        handle.write("# generated by tools/gmid_tables.py; do not edit\n")
        handle.write("corner,temp_c,vdd_v,wn_um,wp_um,l_um,cload_ff,tphl_ps,tplh_ps\n")
        for corner, temp in CORNERS:
            deck = DELAY_HEAD.format(corner=corner, temp=temp, lib=lib)
            measures = ""
            for index, (vdd, wn, wp, cload) in enumerate(DELAY_CASES):
                adn, pdn = junction(wn)
                adp, pdp = junction(wp)
                deck += DELAY_STAGE.format(index=index, vdd=vdd, wn=wn, wp=wp, adn=adn, pdn=pdn,
                                           adp=adp, pdp=pdp, cload=cload)
                measures += DELAY_MEASURE.format(index=index, half=vdd / 2)
            deck += ".control\nset num_threads=1\ntran 2p 12n\n" + measures + ".endc\n.end\n"
            with tempfile.TemporaryDirectory() as work:
                pairs = parse_delays(run_ngspice(deck, work), len(DELAY_CASES))
            for (vdd, wn, wp, cload), (tphl, tplh) in zip(DELAY_CASES, pairs):
                handle.write(f"{corner},{temp},{vdd},{wn},{wp},0.5,{cload},"
                             f"{tphl * 1e12:.1f},{tplh * 1e12:.1f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/tables")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = LIB.format(pdk=pdk)
    if not os.path.exists(lib):
        sys.exit(f"no model library at {lib}")
    os.makedirs(args.out, exist_ok=True)
    make_gmid(lib, args.out)
    make_delay(lib, args.out)


if __name__ == "__main__":
    main()
