#!/usr/bin/env python3
"""The tester's tau capture of decision 2 read from the top plates of the whole ADC, with the ringing check and the fit."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import adc_measure as measure
import sine_runs
import tau_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, trim  # noqa: E402
from model.sets import SPECS, build_sets, p_of  # noqa: E402

DECK = ROOT / "benches" / "trim_capture.sp"
BOARD = ROOT / "benches" / "adc_board.inc"

# CLOCK PLAN
CYCLE_NS = 5.0
EDGE_NS = 0.1
HIGH_NS = 2.5
# CLK high in the captured cycle, as in the shortest capture (2.55 ns with CLK
# low for 1.10 ns). The comparator's reset kick then lands before the code
# reaches the plates in every capture, not in the middle of a fast die's
# settling.
CAPTURE_HIGH_NS = 1.45
STRETCHED_NS = trim.REFERENCE_CYCLE_NS
FIRST_FRAME_NS = 55.0       # third CLK edge after the reset release
FRAME_CYCLES = 40
STEPS = next(spec.steps for spec in SPECS if spec.name == "C")
DECISION_CYCLE = FRAME_CYCLES - STEPS
FRAME_NS = (FRAME_CYCLES - 1) * CYCLE_NS + STRETCHED_NS
FRAMES = 2
STOP_NS = FIRST_FRAME_NS + FRAMES * FRAME_NS + 5.0
CODE_CENTRES = (700, 300)   # decision 1 high, then low

# CHECKS
CLOCK_LAG_NS = 1.0          # CLK source to the comparator clock
SPACING_TOLERANCE_NS = 0.05
ATTENUATION_RANGE = (0.5, 1.0)
INPUT_TOLERANCE_LSB = 0.01

# PROCEDURE
# The comparator decides right at 2.55 ns with CLK low for 1.10 ns at every
# corner (comparator_short_cycle bench), so the sweep stops there.
SHORTEST_CYCLE_NS = 2.55
SETTLED_NS = 1.0

# RISING STEP FIT (as the dac_tau bench)
FIT_SKIP_NS = 0.5
FIT_SPAN_NS = 3.5
RINGING_LIMIT = 0.01
FIT_GRID_NS = 0.02


# DECK

def frame_start_ns(frame):
    return FIRST_FRAME_NS + frame * FRAME_NS


def decision_edge_ns(frame):
    """Rising CLK edge of decision 1 at the clock source."""
    return frame_start_ns(frame) + DECISION_CYCLE * CYCLE_NS


def clock_cycles(stop_ns=STOP_NS):
    """(rising edge, length) of every CLK cycle that starts before the stop, in ns."""
    stretched = {round(decision_edge_ns(frame), 6) for frame in range(FRAMES)}
    cycles = []
    start = 0.0
    while start < stop_ns:
        length = STRETCHED_NS if round(start, 6) in stretched else CYCLE_NS
        cycles.append((start, length))
        start = round(start + length, 6)
    return cycles


def clock_source(stop_ns=STOP_NS):
    points = []
    for start, length in clock_cycles(stop_ns):
        high = CAPTURE_HIGH_NS if length == STRETCHED_NS else HIGH_NS
        points += [(start, "0"), (start + EDGE_NS, "{vdd}"), (start + high, "{vdd}"),
                   (start + high + EDGE_NS, "0")]
    words = [f"{round(moment, 6):g}n {level}" for moment, level in points]
    lines = ["vclk clk_src 0 pwl(" + " ".join(words[:8])]
    lines += ["+ " + " ".join(words[index:index + 8]) for index in range(8, len(words), 8)]
    return "\n".join(lines) + ")"


def board():
    """adc_board.inc with its pulse clock replaced by the planned PWL clock."""
    text = BOARD.read_text()
    pattern = r"(?im)^vclk\s+clk_src\s+0\s+pulse\(.*\)[ \t]*$"
    if len(re.findall(pattern, text)) != 1:
        raise measure.MeasureError(f"{BOARD}: no single 'vclk clk_src 0 pulse(...)' line to replace")
    return re.sub(pattern, lambda _: clock_source(), text)


def deck(header, netlist):
    """The capture deck with the whole ADC from the netlist under test, the board inlined with the planned clock."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not re.match(r"(?i)\.include\s+\.\./ip/una_sarcode\.spice", line))
    if not re.search(r"(?im)^\.param trim1=0 trim0=0$", body):
        raise measure.MeasureError(f"{DECK}: the clock plan is for set C, but the deck has no '.param trim1=0 trim0=0'")
    stops = re.findall(r"(?im)^tran\s+\S+\s+(\S+)\s+0\s+\S+\s*$", body)
    if stops != [f"{STOP_NS:g}n"]:
        raise measure.MeasureError(f"{DECK}: needs one 'tran STEP {STOP_NS:g}n 0 MAXSTEP' line, found {stops}")
    board_line = r"(?im)^\.include\s+adc_board\.inc\s*$"
    if len(re.findall(board_line, body)) != 1:
        raise measure.MeasureError(f"{DECK}: no single '.include adc_board.inc' line")
    body = re.sub(board_line, lambda _: board(), body)
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda m: f".include {(DECK.parent / m[1]).resolve()}", body)
    top = sine_runs.top_level(Path(netlist).read_text())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{top}\n{body}\n"


# TURNS

@dataclass
class Turn:
    frame: int
    high: bool            # decision 1
    decision_1: float     # comparator clock edges, s
    decision_2: float
    start_v: float        # top-plate difference at decision 1
    settled_v: float      # its mean over the last ns before decision 2
    step_lsb: float
    time: np.ndarray = field(repr=False)
    difference: np.ndarray = field(repr=False)
    code: np.ndarray = field(repr=False)   # the P code line that rises at decision 1

    def residue(self, cycle_ns):
        """Residue in LSB that decision 2 would read after a cycle of this length, positive while the plates lag."""
        value = measure.value_at(self.time, self.difference, self.decision_1 + cycle_ns * 1e-9)
        return self.step_lsb * (self.settled_v - value) / (self.settled_v - self.start_v)


def edges_between(time, signal, threshold, start, stop, falling=False):
    level = -signal if falling else signal
    found = measure.rising_edges(time, level, -threshold if falling else threshold)
    return found[(found > start) & (found < stop)]


def turn(waves, vdd, lsb_v, step_lsb, frame):
    """Decision 2's approach in one frame, after its clock edges and code lines have been checked against the plan."""
    time = measure.column(waves, "time")
    difference = measure.column(waves, "v(xadc.topn)") - measure.column(waves, "v(xadc.topp)")
    clock = measure.column(waves, "v(xadc.clkc)")
    lines = {bit: measure.column(waves, f"v(xadc.codep{bit})") for bit in (9, 8, 7)}

    # COMPARATOR CLOCK
    start = frame_start_ns(frame) * 1e-9
    edges = edges_between(time, clock, 0.1 * vdd, start, start + FRAME_NS * 1e-9)
    if len(edges) != STEPS:
        raise measure.MeasureError(f"frame {frame} shows {len(edges)} comparator clock edges, not {STEPS} "
                                   f"(the run ends at {time[-1] * 1e9:.2f} ns)")
    planned = decision_edge_ns(frame)
    if not 0 <= edges[0] * 1e9 - planned <= CLOCK_LAG_NS:
        raise measure.MeasureError(f"frame {frame}: decision 1's comparator clock rises at {edges[0] * 1e9:.3f} ns, "
                                   f"the planned CLK edge is at {planned:.3f} ns")
    spacing = np.diff(edges) * 1e9
    expected = np.array([STRETCHED_NS] + [CYCLE_NS] * (STEPS - 2))
    worst = int(np.argmax(np.abs(spacing - expected)))
    if abs(spacing[worst] - expected[worst]) > SPACING_TOLERANCE_NS:
        raise measure.MeasureError(f"frame {frame}: comparator clock cycle {worst + 1} lasts {spacing[worst]:.3f} ns, "
                                   f"planned {expected[worst]:g} ns")
    first, second = edges[0], edges[1]

    # DECISION 1 FROM THE CODE LINES
    # 512 + 255 leaves bit 9 high and raises bit 7, 512 - 255 clears bit 9 and raises bit 8.
    high = measure.value_at(time, lines[9], 0.5 * (first + second)) > vdd / 2
    moved = 7 if high else 8
    if len(edges_between(time, lines[moved], vdd / 2, first, second)) != 1:
        raise measure.MeasureError(f"frame {frame}: CODEP{moved} does not rise once after decision 1")
    if not high and len(edges_between(time, lines[9], vdd / 2, first, second, falling=True)) != 1:
        raise measure.MeasureError(f"frame {frame}: CODEP9 does not fall once after a low decision 1")

    # TOP-PLATE STEP
    start_v = measure.value_at(time, difference, first)
    window = np.linspace(second - SETTLED_NS * 1e-9, second, 101)
    if window[0] < time[0]:
        raise measure.MeasureError(f"frame {frame}: the settled window lies outside the run")
    settled_v = float(np.mean(np.interp(window, time, difference)))
    step = settled_v - start_v
    if high != (step < 0):
        raise measure.MeasureError(f"frame {frame}: the top plates step by {step * 1e3:.1f} mV, "
                                   f"against a {'high' if high else 'low'} decision 1 on the code lines")
    attenuation = abs(step) / (step_lsb * lsb_v)
    if not ATTENUATION_RANGE[0] <= attenuation <= ATTENUATION_RANGE[1]:
        raise measure.MeasureError(f"frame {frame}: a top-plate step of {step * 1e3:.1f} mV is {attenuation:.3f} "
                                   f"of {step_lsb:g} LSB, outside {ATTENUATION_RANGE}")
    return Turn(frame, bool(high), first, second, start_v, settled_v, step_lsb, time, difference, lines[moved])


def rising_step(turn):
    """tau_fit's analysis of the rising step on a 20 ps grid, as dac_tau writes it."""
    grid = np.arange(turn.decision_1 - FIT_SKIP_NS * 1e-9, turn.decision_2 - 0.1e-9, FIT_GRID_NS * 1e-9)
    try:
        return tau_fit.analyse(grid, np.interp(grid, turn.time, turn.difference), np.interp(grid, turn.time, turn.code),
                               FIT_SKIP_NS * 1e-9, FIT_SPAN_NS * 1e-9, RINGING_LIMIT)
    except tau_fit.FitError as error:
        raise measure.MeasureError(f"rising step: {error}") from None


# PROCEDURE

@dataclass
class Result:
    turns: list
    captures: list        # (cycle_ns, high turn, low turn, mean) in LSB
    flags: dict
    line: tuple | None
    fit: trim.Fit
    rising: dict

    @property
    def procedure(self):
        """(tau, update time) in ns from the line over the residues of 1 to 64 LSB, or None."""
        if self.line is None or self.line[0] >= 0:
            return None
        tau = -1 / self.line[0]
        return tau, self.line[1] * tau


def analyse(waves, vdd, lsb_v, step_lsb):
    turns = [turn(waves, vdd, lsb_v, step_lsb, frame) for frame in range(FRAMES)]
    for each, code in zip(turns, CODE_CENTRES):
        wanted = code >= 512
        if each.high != wanted:
            raise measure.MeasureError(f"frame {each.frame} at code {code} took decision 1 "
                                       f"{'high' if each.high else 'low'}, not {'high' if wanted else 'low'}")
    high, low = turns
    captures = []

    def residue_at(cycle):
        pair = (high.residue(cycle), low.residue(cycle))
        captures.append((cycle, *pair, 0.5 * sum(pair)))
        return captures[-1][3]

    points = trim.sweep_cycles(residue_at, SHORTEST_CYCLE_NS)
    flags = trim.ringing_flags(points, step_lsb)
    line = trim.settling_line(points, step_lsb)
    fit = trim.fit_settling(points, step_lsb)
    return Result(turns, captures, flags, line, fit, rising_step(high))


def report(result, sets):
    for each in result.turns:
        print(f"note: frame {each.frame}: decision 1 {'high' if each.high else 'low'} at "
              f"{each.decision_1 * 1e9:.3f} ns, decision 2 at {each.decision_2 * 1e9:.3f} ns, "
              f"top-plate step {(each.settled_v - each.start_v) * 1e3:.1f} mV")
    for cycle, high, low, mean in result.captures:
        print(f"note: capture at {cycle:g} ns: high turn {high:.2f} LSB, low turn {low:.2f} LSB, mean {mean:.2f} LSB")
    print(f"ringing_flags = {len(result.flags)}")
    for name, seen in result.flags.items():
        print(f"note: ringing ({name}): {seen}")
    procedure = result.procedure
    if procedure is None:
        usable = sum(trim.RESIDUE_MIN_LSB <= mean <= trim.RESIDUE_MAX_LSB for _, _, _, mean in result.captures)
        print(f"note: no falling line over the residues of 1 to 64 LSB ({usable} cycles in that range), no procedure tau")
    else:
        print(f"procedure_tau_ns = {procedure[0]:.4g}")
        print(f"procedure_update_ns = {procedure[1]:.4g}")
    rising = result.rising
    print(f"rising_overshoot_pct = {100 * rising['overshoot']:.4g}")
    if rising["tau"] is None:
        print("note: the rising step overshoots past the fit's limit, no rising tau")
    else:
        print(f"rising_tau_ns = {rising['tau'] * 1e9:.4g}")
        if procedure is not None:
            print(f"tau_error_pct = {100 * abs(procedure[0] - rising['tau'] * 1e9) / (rising['tau'] * 1e9):.4g}")
    if result.fit.tau_ns is None:
        print(f"note: no set written, TRIM stays 00 ({result.fit.reason})")
        return
    spec, passed = trim.fewest_steps(sets, result.fit.tau_ns, result.fit.update_ns)
    for name, reason in passed.items():
        print(f"note: set {name} passed over: {reason}")
    print(f"written_steps = {spec.steps}")
    print("note: the ramp comparison with set C is not run on transistors, so the written set meets the rule alone")


# CONVERSIONS

def check_conversions(waves, vdd, lsb_v):
    found = measure.conversions(waves, vdd)
    if len(found) != FRAMES:
        raise measure.MeasureError(f"{len(found)} conversions completed, not {FRAMES}")
    for frame, ((instant, vin, code), centre) in enumerate(zip(found, CODE_CENTRES)):
        start = frame_start_ns(frame) * 1e-9
        if not start < instant < start + FRAME_NS * 1e-9:
            raise measure.MeasureError(f"conversion {frame} samples at {instant * 1e9:.2f} ns, outside frame {frame}")
        if abs(vin / lsb_v - (centre - 511.5)) > INPUT_TOLERANCE_LSB:
            raise measure.MeasureError(f"conversion {frame} samples {vin / lsb_v:.3f} LSB, not the centre of code {centre}")
        print(f"note: conversion {frame}: t = {instant * 1e9:.2f} ns, code {code} for the centre of {centre}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, _ = blocks.environment()
        lsb_v = 2 * measure.environment_number("SIGNOFF_VREF") / measure.LEVELS
        sets = build_sets()
        run = folder / "adc"
        waves = measure.read_waveforms(sine_runs.simulate(run, deck(header, netlist)))
        check_conversions(waves, vdd, lsb_v)
        result = analyse(waves, vdd, lsb_v, p_of(sets["C"], 2))
        report(result, sets)
    except (RuntimeError, OSError, blocks.BlockError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
