#!/usr/bin/env python3
"""Settling of one DAC half on mixed code steps against first-order settling from its single-bit step."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import adc, blocks, sets  # noqa: E402
import sampler_ron  # noqa: E402
from waveform_table import read_table  # noqa: E402

BENCH = "dac_mixed"
DATA_FILE = "dac_mixed.dat"
SINGLE_FILE = "single_step.dat"
BITS = 10
START_CODE = 512
FIRST_EDGE_NS = 115.0
HOLD_NS = 15.0
EDGE_NS = 0.1
RESIDUE_NS = 3.0
SETTLED_NS = 0.5  # the settled value is the mean over the end of each hold
EDGE_GROUP_NS = 0.5  # bit crossings this close belong to one code edge

SINGLE = "single"
FIXED_STEPS = {SINGLE: (512, 768), "down_740_735": (740, 735), "mid_511_512": (511, 512)}
BEGIN = "* BEGIN codes, written by tools/dac_mixed.py"
END = "* END codes"


class MixedError(Exception):
    pass


# STEPS

def against_weight(start, end):
    """Summed weight of the bits that move opposite to the step."""
    if end > start:
        return start & ~end
    return end & ~start


def worst_transition(p):
    """The level change of the set's searches with the most weight moving against it, smallest step on a tie."""
    found = set()
    for code in range(2 ** BITS):
        _, _, levels = adc.search(code + 0.5, p)
        found.update(zip(levels[:-1], levels[1:]))
    steps = [(start, end) for start, end in found if start != end]
    return min(steps, key=lambda step: (-against_weight(*step), abs(step[1] - step[0]), step[0]))


def plan_steps():
    steps = dict(FIXED_STEPS)
    for name, p in sets.build_sets().items():
        steps[f"set_{name.lower()}"] = worst_transition(p)
    return steps


def schedule(steps):
    """Codes after each edge, from code 512, each step simulated once, the single-bit step first."""
    codes, current = [], START_CODE
    for start, end in dict.fromkeys(steps.values()):
        if current != start:
            codes.append(start)
        codes.append(end)
        current = end
    edges = [1e-9 * (FIRST_EDGE_NS + index * HOLD_NS) for index in range(len(codes))]
    return codes, edges


# DECK

def bit_source(bit, codes, edges):
    levels = [(START_CODE >> bit) & 1] + [(code >> bit) & 1 for code in codes]
    points = ["0", "{vdd}" if levels[0] else "0"]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        if before != after:
            points += [f"{1e9 * edge:g}n", "{vdd}" if before else "0",
                       f"{1e9 * edge + EDGE_NS:g}n", "{vdd}" if after else "0"]
    return f"vc{bit} c{bit}s 0 pwl({' '.join(points)})"


def code_section(codes, edges):
    stop = edges[-1] + 1e-9 * HOLD_NS
    lines = [f".param tstop={1e9 * stop:g}n"]
    lines += [bit_source(bit, codes, edges) for bit in reversed(range(BITS))]
    return lines


def deck(header, netlist, codes, edges):
    lines = blocks.deck_text(BENCH, header, netlist).splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == BEGIN]
    stops = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise MixedError(f"the deck needs one '{BEGIN}' line and one '{END}' line after it")
    return "\n".join(lines[:starts[0] + 1] + code_section(codes, edges) + lines[stops[0]:]) + "\n"


# CAPTURE

def read_capture(path):
    """time, top plate and the bit columns, bit 9 first."""
    names, data = read_table(path, MixedError)
    if len(names) < 2 + BITS:
        raise MixedError(f"{path}: expected time, the top plate and {BITS} code bits, got {' '.join(names)}")
    return data[:, 0], data[:, 1], data[:, 2:2 + BITS]


def code_edges(time, bits):
    """(edge time, code after) of every code change, the edge at the mean of its bits' mid-swing crossings."""
    low, high = float(bits.min()), float(bits.max())
    if high - low < 0.3:
        raise MixedError("the code bits never switch")
    middle = 0.5 * (low + high)
    crossings = []
    for column in range(BITS):
        above = bits[:, column] > middle
        for index in np.flatnonzero(above[1:] != above[:-1]):
            value = bits[:, column]
            fraction = (middle - value[index]) / (value[index + 1] - value[index])
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    crossings.sort()
    groups = []
    for crossing in crossings:
        if groups and crossing - groups[-1][-1] < 1e-9 * EDGE_GROUP_NS:
            groups[-1].append(crossing)
        else:
            groups.append([crossing])
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    edges = []
    for group in groups:
        after = np.searchsorted(time, group[-1] + 1e-9 * EDGE_GROUP_NS)
        if after >= len(time):
            raise MixedError(f"the capture ends within {EDGE_GROUP_NS} ns of a code edge")
        edges.append((float(np.mean(group)), int(weights @ (bits[after] > middle))))
    return edges


def check_sequence(edges, codes, planned):
    found = [code for _, code in edges]
    if found != list(codes):
        raise MixedError(f"the capture steps through codes {found}, not the {list(codes)} written into the deck")
    for (edge, _), expected in zip(edges, planned):
        if abs(edge - expected) > 1e-9 * EDGE_GROUP_NS:
            raise MixedError(f"code edge at {1e9 * edge:.3f} ns, written at {1e9 * expected:.3f} ns")


def settled(time, top, end):
    window = (time > end - 1e-9 * SETTLED_NS) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise MixedError(f"too few samples before {1e9 * end:.2f} ns to read a settled value")
    return float(np.mean(top[window]))


# MEASURES

def single_step(time, top, bits, edge, stop, folder):
    """tau and driver delay of the single-bit step, through the model's own fit."""
    changed = np.flatnonzero(np.ptp(bits[(time > edge - 1e-9) & (time < edge + 1e-9)], axis=0) > 0.3)
    if len(changed) != 1:
        raise MixedError(f"the single-bit step moves {len(changed)} bits")
    window = (time >= edge - 5e-9) & (time <= stop)
    path = Path(folder) / SINGLE_FILE
    rows = np.column_stack([time[window], top[window], bits[window, changed[0]]])
    with open(path, "w") as handle:
        handle.write("time v(top) v(code)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    try:
        return blocks.settling(path)
    except (blocks.BlockError, blocks.tau_fit.FitError) as error:
        raise MixedError(f"single-bit step: {error}") from None


def analyse(time, top, bits, steps, codes, planned, folder):
    edges = code_edges(time, bits)
    check_sequence(edges, codes, planned)
    if time[-1] < edges[-1][0] + 1e-9 * (RESIDUE_NS + SETTLED_NS):
        raise MixedError("the capture ends before the last step has settled")
    stops = [edge for edge, _ in edges[1:]] + [float(time[-1])]
    levels = {START_CODE: settled(time, top, edges[0][0])}
    spans = {}
    for (edge, code), stop, previous in zip(edges, stops, [START_CODE] + list(codes)):
        spans[(previous, code)] = (edge, stop, levels[previous])
        levels[code] = settled(time, top, stop)

    start, end = steps[SINGLE]
    edge, stop, before = spans[(start, end)]
    weight = end - start
    if weight & (weight - 1) or weight <= 0:
        raise MixedError(f"the reference step {start} to {end} is not a single rising bit")
    lsb = (levels[end] - before) / weight
    if not lsb > 0:
        raise MixedError("the single-bit step does not raise the top plate")
    after = (time >= edge) & (time <= stop)
    overshoot = max(0.0, float(np.max(top[after] - levels[end]))) / (levels[end] - before)
    results = {"lsb_v": lsb, "single_overshoot_pct": 100 * overshoot}
    results.update(single_step(time, top, bits, edge, stop, folder))

    tau, delay = results["tau_ns"], results["driver_delay_ns"]
    for name, (start, end) in steps.items():
        edge, stop, before = spans[(start, end)]
        final = levels[end]
        direction = 1 if end > start else -1
        at = edge + 1e-9 * RESIDUE_NS
        residue = direction * (final - float(np.interp(at, time, top))) / lsb
        step = abs(final - before) / lsb
        predicted = step * math.exp(-max(RESIDUE_NS - delay, 0.0) / tau)
        window = (time >= edge) & (time <= stop)
        wrong_way = max(0.0, float(np.max(-direction * (top[window] - before)))) / lsb
        results[name] = {"from": start, "to": end, "step_lsb": step, "residue_lsb": residue,
                         "predicted_lsb": predicted, "error_lsb": residue - predicted, "wrong_way_lsb": wrong_way}
    mixed = [name for name in steps if name != SINGLE]
    worst = max(mixed, key=lambda name: abs(results[name]["error_lsb"]))
    results["mixed_error_lsb"] = abs(results[worst]["error_lsb"])
    results["worst_step"] = worst
    results["wrong_way_max_lsb"] = max(results[name]["wrong_way_lsb"] for name in mixed)
    return results


def report(results, vref):
    lines = [f"single_overshoot_pct = {results['single_overshoot_pct']:.4g}",
             f"tau_ns = {results['tau_ns']:.4g}",
             f"driver_delay_ns = {results['driver_delay_ns']:.4g}",
             f"attenuation = {results['lsb_v'] * 2 ** BITS / vref:.5g}"]
    for name, step in results.items():
        if isinstance(step, dict):
            lines += [f"{name}_from = {step['from']}", f"{name}_to = {step['to']}"]
            lines += [f"{name}_{key} = {step[key]:.4g}"
                      for key in ("residue_lsb", "predicted_lsb", "error_lsb", "wrong_way_lsb")]
    lines += [f"wrong_way_max_lsb = {results['wrong_way_max_lsb']:.4g}",
              f"mixed_error_lsb = {results['mixed_error_lsb']:.4g}"]
    return lines


def simulate(folder, text):
    try:
        output = sampler_ron.simulate(folder, text)
    except sampler_ron.RunError as error:
        raise MixedError(str(error)) from None
    trouble = [line.strip() for line in output.splitlines() if sampler_ron.TROUBLE.search(line)]
    if trouble:
        raise MixedError(f"ngspice reported: {trouble[0]}")
    return output


def reference_voltage(output):
    values = blocks.figures(output, ["vref_v"], BENCH)
    return values["vref_v"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--capture", help="analyse this capture of the deck again, without simulating")
    parser.add_argument("--vref", type=float, default=sets.VREFP, help="VREFP of the capture given")
    options = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        steps = plan_steps()
        codes, planned = schedule(steps)
        if options.capture:
            capture, folder, vref = Path(options.capture), Path(options.capture).parent, options.vref
        else:
            folder, header, netlist, _, _ = blocks.environment()
            folder.mkdir(parents=True, exist_ok=True)
            output = simulate(folder, deck(header, netlist, codes, planned))
            vref = reference_voltage(output)
            capture = folder / DATA_FILE
        time, top, bits = read_capture(capture)
        results = analyse(time, top, bits, steps, codes, planned, folder)
    except (MixedError, blocks.BlockError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results, vref)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
