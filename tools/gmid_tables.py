#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_tables.py  gm/ID sizing tables from the kit's device models
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

# name, polarity, lengths (um), first |VGS| (V)
# The native device is swept from below zero, since its followers run in
# weak inversion near VGS = 0.
DEVICES = [
    ("nfet_g5v0d10v5", +1, [0.5, 1, 2, 3, 4, 8], 0.2),
    ("pfet_g5v0d10v5", -1, [0.5, 1, 2, 4, 8, 16, 20], 0.2),
    ("nfet_05v0_nvt", +1, [0.9, 1, 2, 3, 4, 8, 20], -0.3),
]

# name, process, temperature
CORNERS = [("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 85)]

WIDTH_UM = 10.0
VDS = 1.0
VGS_STEP = 0.025
VGS_MAX = 3.3
COLUMNS = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "vth", "vdsat", "ft_mhz"]


def deck(device, polarity, length, first, process, temp, raw):
    sign = "" if polarity > 0 else "-"
    name = f"m.xm1.msky130_fd_pr__{device}"
    vgs_stop = VGS_MAX * polarity
    step = VGS_STEP * polarity
    return f"""* gm/ID sweep {device} L={length}
.lib {KIT_LIB} {process}
.option num_threads=1
.temp {temp}
vd d 0 {sign}{VDS}
vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length}
+ ad={WIDTH_UM * 0.29} as={WIDTH_UM * 0.29} pd={2 * (WIDTH_UM + 0.29)} ps={2 * (WIDTH_UM + 0.29)}
.control
set filetype=ascii
save i(vd) @{name}[gm] @{name}[gds] @{name}[vth] @{name}[vdsat] @{name}[cgg]
dc vg {first * polarity} {vgs_stop} {step}
write {raw} i(vd) @{name}[gm] @{name}[gds] @{name}[vth] @{name}[vdsat] @{name}[cgg]
.endc
.end
"""


def read_ascii_raw(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    nvars = npoints = None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Values:"):
            start = index + 1
            break
    else:
        raise RuntimeError(f"{path}: no Values section")
    if not nvars or not npoints:
        raise RuntimeError(f"{path}: header not understood")
    tokens = " ".join(lines[start:]).split()
    data = np.zeros((npoints, nvars))
    position = 0
    for point in range(npoints):
        position += 1  # point index
        for var in range(nvars):
            data[point, var] = float(tokens[position])
            position += 1
    return data


def sweep(device, polarity, length, first, process, temp, workdir):
    stem = f"{device}_{process}_{temp}_{length}"
    raw = os.path.join(workdir, stem + ".raw")
    path = os.path.join(workdir, stem + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(device, polarity, length, first, process, temp, raw))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not os.path.exists(raw):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed for {device} L={length} {process}")
    data = read_ascii_raw(raw)
    os.remove(raw)
    vgs = data[:, 0] * polarity
    current = np.abs(data[:, 1])
    gm, gds, vth, vdsat, cgg = (np.abs(data[:, k]) for k in range(2, 7))
    rows = []
    for k in range(len(vgs)):
        if current[k] < 1e-12 or vgs[k] < first - 1e-9:
            continue
        rows.append([
            length,
            vgs[k],
            current[k] / WIDTH_UM * 1e6,
            gm[k] / current[k],
            gm[k] / gds[k] if gds[k] > 0 else float("inf"),
            vth[k],
            vdsat[k],
            gm[k] / (2 * np.pi * cgg[k]) / 1e6 if cgg[k] > 0 else 0.0,
        ])
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--jobs", type=int, default=4,
                        help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir, \
            ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for device, polarity, lengths, first in DEVICES:
            for corner, process, temp in CORNERS:
                sweeps = [pool.submit(sweep, device, polarity, length, first,
                                      process, temp, workdir)
                          for length in lengths]
                rows = [row for job in sweeps for row in job.result()]
                target = os.path.join(args.out, f"gmid_{device}_{corner}.csv")
                with open(target, "w") as handle:
                    handle.write(f"# generated by tools/gmid_tables.py: {device}, W = {WIDTH_UM} um, "
                                 f"|VDS| = {VDS} V, VSB = 0, {process} {temp} C\n")
                    handle.write(",".join(COLUMNS) + "\n")
                    for row in rows:
                        handle.write(",".join(f"{value:.5g}" for value in row) + "\n")
                print(f"wrote {target} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
