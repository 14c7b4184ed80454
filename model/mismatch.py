"""DNL of one mismatch sample of the capacitor arrays, through the redundant search of every set."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import converter
from model.sets import SPECS, build_sets

FREQUENCY = 1e6
GROUPS = [f"b{bit}" for bit in converter.BITS] + ["bt"]
SIDES = ("p", "n")


class BenchError(Exception):
    pass


# CAPACITANCE DECK

def deck(header, netlist):
    """Both arrays with every bottom plate on its own 1 V AC source and the top plates at AC ground.

    The current of each source is then jwC of its own group alone.
    """
    lines = ["* cdac bit capacitances", f".include {header}", f".include {netlist}"]
    for side in SIDES:
        nodes = " ".join(f"{side}_{group}" for group in GROUPS)
        lines.append(f"x{side} {side}_top {nodes} cdac")
        lines.append(f"vtop_{side} {side}_top 0 dc 0")
        lines += [f"v{side}_{group} {side}_{group} 0 dc 0 ac 1" for group in GROUPS]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for side in SIDES:
        for group in GROUPS:
            name = f"c_{side}_{group}"
            lines.append(f"let {name} = -imag(i(v{side}_{group}))/(2*pi*{FREQUENCY:g})")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(text):
    """{(side, group): farad} from the deck's output; every group of both sides must be there, once."""
    found = {}
    for side, group, value in re.findall(r"(?m)^c_([pn])_(b\d|bt) = (\S+)\s*$", text):
        key = (side, group)
        if key in found:
            raise BenchError(f"c_{side}_{group} printed twice")
        try:
            farad = float(value)
        except ValueError:
            raise BenchError(f"c_{side}_{group} = {value!r} is not a number") from None
        if not math.isfinite(farad) or farad <= 0:
            raise BenchError(f"c_{side}_{group} = {value} is not a capacitance")
        found[key] = farad
    missing = [f"c_{side}_{group}" for side in SIDES for group in GROUPS if (side, group) not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def arrays(capacitances):
    """(positive, negative) arrays from the measured groups."""
    built = []
    for side in SIDES:
        bits = tuple(capacitances[(side, f"b{bit}")] for bit in converter.BITS)
        built.append(converter.Array(bits, capacitances[(side, "bt")]))
    return tuple(built)


def simulate(folder, header, netlist):
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist}: the netlist is missing")
    if not re.search(r"(?im)^\.subckt\s+cdac\s", Path(netlist).read_text(errors="replace")):
        raise BenchError(f"{netlist}: no cdac subcircuit")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cdac_caps.sp").write_text(deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", "cdac_caps.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / "cdac_caps.log").write_text(output)
    trouble = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode or trouble:
        raise BenchError(f"ngspice failed: {trouble[0] if trouble else f'exit {done.returncode}'}")
    return read_capacitances(output)


# FIGURES

def worst_dnl(sets, positive, negative):
    """{set name: largest |DNL|} and the worst over the sets."""
    by_set = {name: float(np.max(np.abs(converter.dnl(p, positive, negative)))) for name, p in sets.items()}
    return by_set, max(by_set.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mismatch", description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        positive, negative = arrays(simulate(folder, header, netlist))
    except (BenchError, converter.ArrayError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    unit = positive.termination
    for side, array in zip(SIDES, (positive, negative)):
        shown = " ".join(f"{c / unit:.4f}" for c in array.bits)
        print(f"array {side}: bits 9..0 in units of the P termination: {shown}; total {array.total * 1e12:.4f} pF")
    sets = build_sets()
    by_set, worst = worst_dnl(sets, positive, negative)
    for spec in SPECS:
        print(f"dnl_set_{spec.name}_lsb = {by_set[spec.name]:.4f}")
    print(f"dnl_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
