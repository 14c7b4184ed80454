#!/usr/bin/env python3
"""Sweep the kit's MOS devices in ngspice and write gm/ID sizing tables into build/sizing/CORNER/."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "slow": ("ss", 1.08, -40),
    "slow_hot": ("ss", 1.08, 105),
    "fast": ("ff", 1.32, -40),
}

# device, polarity, lengths (um), drain bias as a share of the supply
DEVICES = {
    "sg13_lv_nmos": (1, [0.13, 0.2, 0.3, 0.5, 1.0], 0.5),
    "sg13_lv_pmos": (-1, [0.13, 0.2, 0.3, 0.5, 1.0], 0.5),
    "sg13_hv_nmos": (1, [0.45, 0.6, 1.0], 1.0),
    "sg13_hv_pmos": (-1, [0.45, 0.6, 1.0], 1.0),
}

WIDTH_UM = 1.0
FIELDS = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "delay_ps"]


def deck(device, polarity, length, corner, data):
    process, vdd, temp = CORNERS[corner]
    family = "MOShv" if "_hv_" in device else "MOSlv"
    gate_top = 3.3 if "_hv_" in device else vdd
    vds = DEVICES[device][2] * (3.3 if "_hv_" in device else vdd)
    probe = f"@n.xm1.n{device}"
    vectors = " ".join(f"{probe}[{name}]" for name in ("ids", "gm", "cgg", "gds"))
    return f"""* sizing sweep {device} l={length}u at {corner}
.lib cornerMOS{family[3:]}.lib mos_{process}
.temp {temp}
vd d 0 {polarity * vds}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u
.control
save {vectors}
dc vg 0 {polarity * gate_top} {polarity * 0.02}
wrdata {data} {vectors}
.endc
.end
"""


def read_sweep(path, polarity, length, vds):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise ValueError(f"{path}: unexpected line {line!r}")
        vgs, ids, gm, cgg, gds = (float(words[0]), *map(float, words[1::2]))
        current = abs(ids) / WIDTH_UM
        if current < 1e-12 or gm <= 0:
            continue
        rows.append({
            "l_um": length, "vgs": abs(vgs), "vds": vds,
            "id_per_um": current,
            "gm_id": gm / abs(ids),
            "ft_ghz": gm / (2 * math.pi * abs(cgg)) / 1e9,
            "gm_gds": gm / abs(gds) if gds else math.inf,
            "delay_ps": abs(cgg) * vds / abs(ids) * 1e12,
        })
    if not rows:
        raise ValueError(f"{path}: no conducting point")
    return rows


def sweep(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    for device, (polarity, lengths, share) in DEVICES.items():
        table = []
        for length in lengths:
            name = f"{device}_l{length:g}"
            data = f"{name}.txt"
            (folder / f"{name}.sp").write_text(deck(device, polarity, length, corner, data))
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True)
            if done.returncode != 0 or not (folder / data).exists():
                raise RuntimeError(f"ngspice failed on {name} at {corner}:\n{done.stdout[-800:]}{done.stderr[-800:]}")
            vds = share * (3.3 if "_hv_" in device else CORNERS[corner][1])
            table += read_sweep(folder / data, polarity, length, vds)
        with open(folder / f"{device}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, FIELDS)
            writer.writeheader()
            writer.writerows({key: f"{value:.5g}" for key, value in row.items()} for row in table)
        print(f"{corner} {device}: {len(table)} points")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(CORNERS)} (default tt)")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    arguments = parser.parse_args()
    if not shutil.which("ngspice"):
        sys.exit("ngspice is not on PATH")
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {unknown[0]}: use {', '.join(CORNERS)}")
    for corner in arguments.corners or ["tt"]:
        sweep(corner, Path(arguments.out) / corner)


if __name__ == "__main__":
    main()
