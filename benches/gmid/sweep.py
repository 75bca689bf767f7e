#!/usr/bin/env python3
"""Sweep gm/ID tables of the kit's low-voltage devices in ngspice."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1, [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1, [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1, [0.35, 0.5, 1, 2, 4, 8]),
}
CORNERS = {"tt": ("tt", 27), "slow": ("ss", -30), "fast": ("ff", 85)}
WIDTH = 5.0
VDS = 0.6
FIELDS = ["id", "gm", "gds", "vth", "vdsat", "cgg"]


def deck(device, process, temp, out):
    model, sign, lengths = DEVICES[device]
    junction = f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}"
    devices = "\n".join(f"xm{k} d g 0 0 {model} w={WIDTH} l={length} {junction}"
                         for k, length in enumerate(lengths))
    saves = " ".join(f"@m.xm{k}.m{model}[{field}]" for k in range(len(lengths)) for field in FIELDS)
    return f"""* gm/ID sweep {device}
.lib {LIBRARY} {process}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
{devices}
.save {saves}
.control
set num_threads=1
set wr_singlescale
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata {out} {saves}
.endc
.end
"""


def sweep(device, corner, folder):
    lengths = DEVICES[device][2]
    process, temp = CORNERS[corner]
    raw = folder / f"{device}_{corner}.txt"
    sp = folder / f"{device}_{corner}.sp"
    sp.write_text(deck(device, process, temp, raw))
    run = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True)
    if run.returncode != 0 or not raw.exists():
        sys.exit(f"ngspice failed on {sp}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    rows = []
    for line in raw.read_text().split("\n")[1:]:
        cols = line.split()
        if not cols:
            continue
        vgs = float(cols[0])
        for k, length in enumerate(lengths):
            values = [float(cols[1 + k * len(FIELDS) + j]) for j in range(len(FIELDS))]
            record = dict(zip(FIELDS, values))
            current = abs(record["id"])
            if current < 1e-12:
                continue
            rows.append((length, abs(vgs), current / WIDTH, record["gm"] / current,
                         record["gds"] / current, abs(record["vth"]), abs(record["vdsat"]),
                         record["cgg"] / WIDTH))
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        for device in DEVICES:
            rows = sweep(device, corner, folder)
            table = folder / f"{device}_{corner}.csv"
            with table.open("w") as handle:
                handle.write(f"# gm/ID table of {device} at {corner}, W = {WIDTH} um, |VDS| = {VDS} V, "
                             "written by benches/gmid/sweep.py\n")
                handle.write("l_um,vgs,id_per_um,gm_id,gds_id,vth,vdsat,cgg_per_um\n")
                for row in rows:
                    handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
            print(f"{table}: {len(rows)} points")


if __name__ == "__main__":
    main()
