"""Production trim: read the DAC settling through the comparator's decisions and pick the step set.

The method is that of "SAR ADC That is Configurable to Optimize Yield"
(sections III.B, IV and VI): a ramp is converted with the most redundant set,
the decisions of each step bracket the settled DAC value, tau follows from
eq. (3), and the fewest steps that still give correct codes are kept.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import adc
from model.sets import SPECS, p_of, UNCORRECTED_ERROR, derivation_violations, noise_sigma, settling_error

RAMP_STEP_LSB = 1 / 32
CAPTURE_STEP_LSB = 1 / 16
RESIDUE_MIN_LSB = 1.0       # below this the bracket's resolution sets the error
RESIDUE_MAX_LSB = 64.0      # above this the first settling is no longer negligible
CYCLE_STEP_NS = 0.1         # a fast DAC leaves three residues of 1 to 64 LSB only on a fine grid
CAPTURES_MIN = 3
REFERENCE_CYCLE_NS = 20.0   # stretched cycle before decision 2, settled for any tau up to 1.4 ns
LONGEST_CYCLE_NS = 8.0
RINGING_FIT_RMS = 0.15      # rms of ln(x) about the fitted line
OVERSHOOT_LSB = 0.5
TRANSITION_LIMIT_LSB = 0.5


class TrimError(Exception):
    pass


# CAPTURE

@dataclass
class Capture:
    """What a tester reads from the pins over one ramp: the input, every step's decision and the code."""

    vin_lsb: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
    cycle_ns: float  # length of the cycle before decision 2


def ramp(step_lsb=RAMP_STEP_LSB):
    half = adc.FULL_SCALE_LSB
    return np.arange(-half + step_lsb / 2, half, step_lsb)


def capture(die, p, rng, cycle_ns=adc.CYCLE_NS, step_lsb=RAMP_STEP_LSB):
    vin = ramp(step_lsb)
    short = None if cycle_ns == adc.CYCLE_NS else cycle_ns
    result = adc.convert(die, p, vin, rng, short_ns=short)
    return Capture(vin, result.decisions, result.codes, cycle_ns)


def check_capture(record, steps=None):
    """A capture must be a rising, evenly spaced ramp with one decision per step and a code per input."""
    vin = np.asarray(record.vin_lsb, dtype=float)
    decisions = np.asarray(record.decisions)
    codes = np.asarray(record.codes)
    if vin.ndim != 1 or len(vin) < 64:
        raise TrimError("the capture holds too few ramp points")
    if decisions.shape[0] != len(vin) or codes.shape != vin.shape:
        raise TrimError("decisions, codes and inputs differ in length")
    if steps is not None and decisions.shape[1] != steps:
        raise TrimError(f"the capture holds {decisions.shape[1]} decisions a conversion, not {steps}")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise TrimError("a decision is neither high nor low")
    spacing = np.diff(vin)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * np.mean(spacing):
        raise TrimError("the ramp does not rise in equal steps")
    if vin[0] > -adc.FULL_SCALE_LSB + 1 or vin[-1] < adc.FULL_SCALE_LSB - 1:
        raise TrimError("the ramp does not cover the input range")


# BRACKETS

def threshold(vin, high):
    """Input at which a decision turns high, from a noisy run along a ramp.

    The split that misclassifies the fewest points, set half way between
    the two inputs beside it.
    """
    order = np.argsort(vin)
    vin, high = vin[order], high[order]
    # errors when the threshold lies just below point i: highs below plus lows at or above
    highs_below = np.concatenate(([0], np.cumsum(high)))
    lows_above = np.concatenate((np.cumsum((~high)[::-1])[::-1], [0]))
    errors = highs_below + lows_above
    best = int(np.argmin(errors))
    if best == 0 or best == len(vin):
        raise TrimError("the decision does not change inside its group")
    return 0.5 * (vin[best - 1] + vin[best])


def brackets(record, k):
    """{decisions 1..k-1: input at which decision k turns}, eq. (3) read backwards.

    Inputs that share the earlier decisions saw the same DAC levels, so the
    input where decision k turns is the DAC value at step k for that history.
    """
    prefixes = record.decisions[:, :k - 1]
    found = {}
    for prefix in np.unique(prefixes, axis=0):
        members = np.all(prefixes == prefix, axis=1)
        if np.count_nonzero(members) < 8:
            continue
        high = record.decisions[members, k - 1] > 0
        if high.all() or not high.any():
            continue
        found[tuple(int(s) for s in prefix)] = threshold(record.vin_lsb[members], high)
    return found


def second_step_span(record):
    """Distance between the settled DAC values of decision 2 after a high and a low first decision."""
    levels = brackets(record, 2)
    if (1,) not in levels or (-1,) not in levels:
        raise TrimError(f"decision 2 does not turn on both sides of the ramp ({record.cycle_ns:g} ns cycle)")
    return levels[(1,)] - levels[(-1,)]


def second_step_residue(record, reference):
    """Residue of decision 2 in LSB, p(2) x, against a capture with a long cycle before decision 2.

    Both levels of decision 2 are approached from the first level, so their
    distance is 2 p(2) (1 - x). The long cycle leaves x at nothing and gives the
    distance that the arrays and the comparator's threshold at the two codes
    really make, so the offset, its change with the code and the MSB's
    mismatch all cancel.
    """
    return (second_step_span(reference) - second_step_span(record)) / 2


# FIT

@dataclass
class Fit:
    tau_ns: float | None
    update_ns: float | None
    ringing: bool
    reason: str
    points: list  # (cycle_ns, residue_lsb)


def settling_line(points, step):
    """(slope, intercept, log rms) of ln(residue / step) against the cycle over the residues of 1 to 64 LSB.

    None where fewer than three cycles fall in that range.
    """
    usable = [(t, r) for t, r in points if RESIDUE_MIN_LSB <= r <= RESIDUE_MAX_LSB]
    if len(usable) < CAPTURES_MIN:
        return None
    cycles = np.array([t for t, _ in usable])
    logs = np.log(np.array([r for _, r in usable]) / step)
    slope, intercept = np.polyfit(cycles, logs, 1)
    spread = float(np.sqrt(np.mean((logs - (slope * cycles + intercept)) ** 2)))
    return float(slope), float(intercept), spread


def ringing_flags(points, step):
    """{condition: what was seen} for each condition of the ringing check that fires.

    The conditions are an overshoot, a log residue off the fitted line, and a
    longer cycle that leaves a larger residue.
    """
    points = sorted(points)
    flags = {}
    overshoot = [(t, r) for t, r in points if r < -OVERSHOOT_LSB]
    if overshoot:
        t, r = overshoot[0]
        flags["overshoot"] = f"overshoot of {-r:.2f} LSB at a {t:g} ns cycle"
    line = settling_line(points, step)
    if line is not None and line[2] > RINGING_FIT_RMS:
        flags["spread"] = f"log rms {line[2]:.3f} about the line"
    for (earlier_cycle, earlier), (later_cycle, later) in zip(points, points[1:]):
        if later > earlier + OVERSHOOT_LSB:
            flags["rising"] = (f"the {later_cycle:g} ns cycle leaves {later:.2f} LSB, "
                               f"the {earlier_cycle:g} ns cycle {earlier:.2f} LSB")
            break
    return flags


def fit_settling(points, step):
    """tau and the update time from residues r = p(2) exp(-(T - t_u) / tau) at several cycles T.

    A negative residue is an overshoot, and a log residue off a straight line
    is settling that is not first order; both are flagged as ringing and not fitted.
    A rising residue counts only where a line can be fitted.
    """
    points = sorted(points)
    flags = ringing_flags(points, step)
    if "overshoot" in flags:
        return Fit(None, None, True, flags["overshoot"], points)
    line = settling_line(points, step)
    if line is None:
        usable = sum(RESIDUE_MIN_LSB <= r <= RESIDUE_MAX_LSB for _, r in points)
        return Fit(None, None, False, f"{usable} cycles leave a residue of 1 to 64 LSB", points)
    slope, intercept, spread = line
    if slope >= 0 or flags:
        return Fit(None, None, True, f"residues are not first order (log rms {spread:.3f})", points)
    tau = -1 / slope
    return Fit(tau, intercept * tau, False, "", points)


def sweep_cycles(residue_at, shortest_ns, longer_than_ns=0.0):
    """(cycle, residue) from the nominal cycle down to the shortest, then longer cycles if too few are usable.

    The downward sweep stops at the first residue above 64 LSB, and the upward
    one, which ends at 8 ns, at the first below 1 LSB.
    """
    points = []
    cycle = adc.CYCLE_NS
    while cycle >= shortest_ns - 1e-9 and cycle > longer_than_ns:
        points.append((cycle, residue_at(cycle)))
        if points[-1][1] > RESIDUE_MAX_LSB:
            break
        cycle = round(cycle - CYCLE_STEP_NS, 6)
    usable = sum(RESIDUE_MIN_LSB <= r <= RESIDUE_MAX_LSB for _, r in points)
    cycle = adc.CYCLE_NS + CYCLE_STEP_NS
    while usable < CAPTURES_MIN and cycle <= LONGEST_CYCLE_NS:
        points.append((cycle, residue_at(cycle)))
        if points[-1][1] < RESIDUE_MIN_LSB:
            break
        usable += points[-1][1] <= RESIDUE_MAX_LSB
        cycle = round(cycle + CYCLE_STEP_NS, 6)
    return points


def tau_capture(die, p, rng, shortest_ns):
    """Residue of decision 2 for cycles from the nominal one down to the shortest that the comparator allows.

    A slow die leaves a residue of several LSB after the nominal cycle, and
    if too few short cycles fall in the fitted range, longer ones are added.
    """
    reference = capture(die, p, rng, cycle_ns=REFERENCE_CYCLE_NS, step_lsb=CAPTURE_STEP_LSB)
    check_capture(reference, len(p))

    def residue_at(cycle):
        record = capture(die, p, rng, cycle_ns=cycle, step_lsb=CAPTURE_STEP_LSB)
        check_capture(record, len(p))
        return second_step_residue(record, reference)

    # the model's cycle must outlast its own update time
    points = sweep_cycles(residue_at, shortest_ns, die.update_ns)
    return fit_settling(points, p_of(p, 2))


# PICK

def transitions(record):
    """Input of every code transition 1..1023 from the count of lower codes along the ramp."""
    check_capture(record)
    step = record.vin_lsb[1] - record.vin_lsb[0]
    start = record.vin_lsb[0] - step / 2
    counts = np.array([np.count_nonzero(record.codes < c) for c in range(1, 2 ** 10)])
    return start + step * counts


def set_rule(spec, p, tau_ns, update_ns):
    """Faults of a set at the fitted settling, by the rule of its derivation.

    The rule is stated for 3 ns a step, and x = exp(-(5 ns - t_u) / tau) equals
    exp(-3 ns / tau') for tau' = 3 ns tau / (5 ns - t_u). The binary set has no
    redundancy, so every step must carry 0.25 LSB or less.
    """
    equivalent = 3.0 * tau_ns / (adc.CYCLE_NS - update_ns)
    if spec.tau_ns is None:
        errors = settling_error(list(p), equivalent)
        return [f"step {k}: e = {e:.3f} LSB with no redundancy"
                for k, e in enumerate(errors, start=1) if e > UNCORRECTED_ERROR]
    return derivation_violations(list(p), equivalent, noise_sigma(spec.corners))


@dataclass
class Pick:
    name: str | None
    fit: Fit
    reasons: dict  # set name: why it was passed over


def fewest_steps(sets, tau_ns, update_ns, check=None):
    """(set, {set passed over: why}) for the fewest steps whose rule holds at the fitted settling.

    check(spec) may pass over a set that meets its rule by returning the
    reason. Set C ends the search, as on an unprogrammed part.
    """
    reasons = {}
    for spec in sorted(SPECS, key=lambda s: s.steps):
        if spec.name == "C":
            return spec, reasons
        faults = set_rule(spec, sets[spec.name], tau_ns, update_ns)
        problem = faults[0] if faults else (check(spec) if check else None)
        if problem:
            reasons[spec.name] = problem
            continue
        return spec, reasons
    raise TrimError("set C is missing from the sets")


def pick(die, sets, rng, shortest_ns):
    """The fewest steps whose rule holds at the fitted settling and whose ramp codes match set C's.

    A flagged or failed fit keeps set C, as on an unprogrammed part.
    """
    reference = sets["C"]
    fit = tau_capture(die, reference, rng, shortest_ns)
    if fit.tau_ns is None:
        return Pick("C", fit, {"fit": fit.reason})
    base = transitions(capture(die, reference, rng))

    def codes_match(spec):
        shift = np.max(np.abs(transitions(capture(die, sets[spec.name], rng)) - base))
        if shift > TRANSITION_LIMIT_LSB:
            return f"transitions move by {shift:.2f} LSB against set C"
        return None

    spec, reasons = fewest_steps(sets, fit.tau_ns, fit.update_ns, codes_match)
    return Pick(spec.name, fit, reasons)


def shortest_cycle_ns(ready_ns, reset_ns):
    """CLK must stay high until RDY and low for the comparator's reset and the fall of RDY."""
    return ready_ns + reset_ns

