#!/usr/bin/env python3
"""Input-referred comparator noise from the .noise densities and windows that the comparator_noise deck prints."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

NAMES = ("preamp_density_v2hz", "latch_density_v2hz", "integration_window_s", "regeneration_window_s", "preamp_gain")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoiseError(Exception):
    pass


def read_figures(path):
    """The last value of each needed 'name = number' line of a log."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in NAMES:
            if not re.fullmatch(NUMBER, match[2]):
                raise NoiseError(f"{path}: {match[1]} = {match[2]} is not a number")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return found


def integrate(preamp_density, latch_density, integration_window, regeneration_window, gain):
    """(total, preamplifier, latch) rms noise at the input, in volts.

    An integrator of window T has a noise bandwidth of 1/(2 T), so the
    preamplifier contributes S_pre / (2 Tint), with Tint from the clock to the
    instant the latch outputs leave reset. The latch density at its own input,
    over its regeneration window, is divided by the preamplifier gain at that
    instant.
    """
    if min(preamp_density, latch_density) < 0 or not all(map(math.isfinite, (preamp_density, latch_density))):
        raise NoiseError("a noise density is negative or not finite")
    if integration_window <= 0 or regeneration_window <= 0:
        raise NoiseError("a window is not positive")
    if not gain > 1:
        raise NoiseError(f"preamplifier gain {gain:g} is not above 1")
    preamp = preamp_density / (2 * integration_window)
    latch = latch_density / (2 * regeneration_window) / gain ** 2
    if preamp + latch <= 0:
        raise NoiseError("the noise is zero")
    return math.sqrt(preamp + latch), math.sqrt(preamp), math.sqrt(latch)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        log = arguments.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if "SIGNOFF_DIR" in os.environ else None)
        if log is None:
            raise NoiseError("no log given and SIGNOFF_DIR is not set")
        figures = read_figures(log)
        total, preamp, latch = integrate(*(figures[name] for name in NAMES))
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("note: noise_uv is an estimate from .noise, because ngspice has no periodic noise analysis "
          "and its devices are silent in transient")
    print(f"noise_uv = {total * 1e6:.4g}")
    print(f"preamp_uv = {preamp * 1e6:.4g}")
    print(f"latch_uv = {latch * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
