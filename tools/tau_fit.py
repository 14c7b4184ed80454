#!/usr/bin/env python3
"""Fit a first-order time constant to the DAC top-plate settling."""

import argparse
import math
import sys

import numpy as np

from waveform_table import capture_path, read_table

DATA_FILE = "dac_tau.dat"


class FitError(Exception):
    pass


def read_capture(path):
    names, data = read_table(path, FitError)
    if len(names) != 3:
        raise FitError(f"{path}: expected the columns 'time <top> <code>', got {' '.join(names)}")
    if len(data) < 20:
        raise FitError(f"{path}: only {len(data)} samples")
    return data[:, 0], data[:, 1], data[:, 2]


def find_code_edge(time, code):
    """Time of the single code transition, at half its swing."""
    low, high = code.min(), code.max()
    if high - low < 0.3:
        raise FitError("the code column never switches")
    above = code > 0.5 * (low + high)
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if len(crossings) != 1:
        raise FitError(f"expected one code edge, found {len(crossings)}")
    index = crossings[0]
    level = 0.5 * (low + high)
    fraction = (level - code[index]) / (code[index + 1] - code[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def exponential_residual(time, value, tau):
    """Least-squares final value and amplitude for a given tau, and the residual."""
    basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, value, rcond=None)
    error = value - basis @ coefficients
    return float(error @ error), coefficients


def fit_tau(time, value):
    """Tau of value = final + amplitude exp(-time/tau), time relative to the window start."""
    span = time[-1] - time[0]
    candidates = np.geomspace(span / 200, span * 5, 400)
    errors = [exponential_residual(time, value, tau)[0] for tau in candidates]
    best = int(np.argmin(errors))
    if best == 0 or best == len(candidates) - 1:
        raise FitError("tau lies outside the fit range, the window does not hold a settling")

    # golden-section refinement between the neighbours of the grid minimum
    low, high = candidates[best - 1], candidates[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if exponential_residual(time, value, left)[0] < exponential_residual(time, value, right)[0]:
            high = right
        else:
            low = left
    tau = 0.5 * (low + high)
    error, coefficients = exponential_residual(time, value, tau)
    return tau, coefficients, math.sqrt(error / len(time))


def analyse(time, top, code, skip, span, ringing_limit):
    edge = find_code_edge(time, code)
    if time[-1] < edge + skip + span:
        raise FitError(f"capture ends {1e9 * (time[-1] - edge):.2f} ns after the edge, "
                       f"needs {1e9 * (skip + span):.2f} ns")

    start_value = np.interp(edge, time, top)
    after = time >= edge
    tail = time >= edge + skip + 0.9 * span
    tail &= time <= edge + skip + span
    final_value = float(np.mean(top[tail]))
    step = final_value - start_value
    if abs(step) < 1e-3:
        raise FitError(f"top-plate step of {1e3 * step:.3f} mV is too small to fit")

    window = (time >= edge + skip) & (time <= edge + skip + span)
    if np.count_nonzero(window) < 20:
        raise FitError("too few samples in the fit window")

    # overshoot past the settled value, anywhere after the edge
    overshoot = float(np.max(np.sign(step) * (top[after & (time <= edge + skip + span)] - final_value)))
    overshoot_fraction = max(overshoot, 0.0) / abs(step)
    if overshoot_fraction > ringing_limit:
        return {"edge": edge, "step": step, "overshoot": overshoot_fraction, "tau": None}

    tau, coefficients, rms = fit_tau(time[window] - time[window][0], top[window])
    return {"edge": edge, "step": step, "overshoot": overshoot_fraction, "tau": tau,
            "final": coefficients[0], "rms": rms}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", nargs="?", help=f"wrdata file, default $SIGNOFF_DIR/{DATA_FILE}")
    parser.add_argument("--skip-ns", type=float, default=0.5, help="start of the fit after the code edge")
    parser.add_argument("--span-ns", type=float, default=3.5, help="length of the fit window")
    parser.add_argument("--ringing", type=float, default=0.01,
                        help="largest overshoot, as a fraction of the step, that is still fitted")
    options = parser.parse_args(argv)

    path = capture_path(options.capture, DATA_FILE)
    if path is None:
        print("error: no capture given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        time, top, code = read_capture(path)
        result = analyse(time, top, code, options.skip_ns * 1e-9, options.span_ns * 1e-9, options.ringing)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"overshoot_pct = {100 * result['overshoot']:.4g}")
    if result["tau"] is None:
        print(f"error: ringing, overshoot of {100 * result['overshoot']:.3g}% of the step, no tau fitted",
              file=sys.stderr)
        return 3
    print(f"tau_fit_ns = {1e9 * result['tau']:.4g}")
    print(f"fit_rms_mv = {1e3 * result['rms']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
