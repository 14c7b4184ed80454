#!/usr/bin/env python3
"""Run the sampler_ron bench with its node-pair checks written in for the netlist under test."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pair_checks

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = "xdut"
RON_STEPS = 11
SUMMARY = ["ron9_max_ohm", "ron3_max_ohm", "rc9_max_ns", "rc3_max_ns", "vgs_min_v", "gate_max", "vdd2_max",
           "lv_pair_max_v", "hv_pair_max_v", "lv_pair_run_max_v", "hv_pair_run_max_v"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)(\s+at=\s*\S+)?\s*$")  # meas max adds "at= TIME"
TROUBLE = re.compile(r"^\s*error\b|\bfailed!|simulation\(s\) aborted|simulation interrupted|timestep too small"
                     r"|no such vector|is not available", re.I)


class RunError(Exception):
    pass


def resolve_includes(text, folder):
    """Include lines with absolute paths, so that the deck runs from the run folder."""
    def absolute(match):
        path = (folder / match[2].strip("'\"")).resolve()
        if not path.is_file():
            raise RunError(f"{path}: included by the deck, but missing")
        return f"{match[1]} {path}"
    return re.sub(r"(?im)^(\.include)\s+(\S+)", absolute, text)


def run_deck(deck, header, netlist):
    """The deck to simulate and the devices whose pairs it checks."""
    text = resolve_includes(deck.read_text(), deck.parent)
    title, _, body = text.partition("\n")
    includes = [Path(path) for path in re.findall(r"(?im)^\.include\s+(\S+)", body)]
    # ngspice keeps the first definition of a subcircuit, and the netlist comes first
    cells = pair_checks.read_subcircuits(includes + [netlist])
    body, devices = pair_checks.fill(body, cells, INSTANCE)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}", devices


def expected_figures(devices):
    names = [f"pair_{pair_checks.tag(device, INSTANCE)}_v" for device, _, _ in devices]
    for step in range(RON_STEPS):
        names += [f"ron9_vin{step}_ohm", f"ron3_vin{step}_ohm", f"vgs_vin{step}_v"]
    return names + SUMMARY


def read_figures(output, expected):
    """(name, value) of every figure in the ngspice output, after checking that the run and each check ran."""
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise RunError(f"ngspice reported: {trouble[0]}")
    figures = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"figure {match[1]} has no number: '{match[2]}'") from None
        if not math.isfinite(value):
            raise RunError(f"figure {match[1]} is {match[2]}")
        figures.append((match[1], value))
    found = [name for name, _ in figures]
    missing = [name for name in expected if name not in found]
    if missing:
        raise RunError(f"{len(missing)} figures missing, the first {missing[0]}")
    repeated = [name for name in expected if found.count(name) > 1]
    if repeated:
        raise RunError(f"figure {repeated[0]} printed more than once")
    return figures


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = (folder / "run.log").read_text(errors="replace")
    if done.returncode:
        raise RunError(f"{folder / 'run.log'}: ngspice exited with {done.returncode}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "sampler_ron.sp"))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise RunError(f"{path}: missing")
        text, devices = run_deck(Path(arguments.deck), header, netlist)
        output = simulate(folder, text)
        figures = read_figures(output, expected_figures(devices))
    except (RunError, pair_checks.CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
