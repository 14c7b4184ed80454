#!/usr/bin/env python3
"""Third harmonic of the held differential bottom-plate voltage, from one input period."""

import argparse
import math
import os
import sys

import numpy as np

DATA_FILE = "sampler_hd3.dat"


class CaptureError(Exception):
    pass


def read_capture(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CaptureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise CaptureError(f"{path} is empty")

    header = lines[0]
    if len(header) < 2 or header[0] != "time":
        raise CaptureError(f"{path}: expected a header 'time <held> [<input>]', got {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CaptureError(f"{path} line {number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaptureError(f"{path} line {number}: not a number")

    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: too few or non-finite samples")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CaptureError(f"{path}: time does not increase monotonically")
    return data[:, 0], [data[:, column] for column in range(1, len(header))]


def sample(time, value, start, frequency, phases):
    """The value at `phases` equally spaced instants over one period from `start`."""
    instants = start + np.arange(phases) / (phases * frequency)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise CaptureError(f"the capture covers {1e9 * time[0]:.1f} to {1e9 * time[-1]:.1f} ns, "
                           f"the samples need {1e9 * instants[0]:.1f} to {1e9 * instants[-1]:.1f} ns")
    return np.interp(instants, time, value)


def harmonic_dbc(samples, harmonic):
    """Level of a harmonic against the fundamental, for samples over exactly one period."""
    if len(samples) < 2 * harmonic + 2:
        raise CaptureError(f"{len(samples)} samples cannot resolve harmonic {harmonic}")
    spectrum = np.fft.rfft(samples - np.mean(samples))
    fundamental = abs(spectrum[1])
    if fundamental < 1e-6 * len(samples):
        raise CaptureError("no fundamental in the capture")
    level = max(abs(spectrum[harmonic]), 1e-12 * fundamental)
    return 20 * math.log10(level / fundamental), 2 * fundamental / len(samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", nargs="?", help=f"wrdata file, default $SIGNOFF_DIR/{DATA_FILE}")
    parser.add_argument("--start-ns", type=float, default=400.0, help="first sample instant")
    parser.add_argument("--frequency", type=float, default=2.1875e6, help="input frequency in Hz")
    parser.add_argument("--phases", type=int, default=16, help="sample instants over one input period")
    options = parser.parse_args(argv)

    path = options.capture
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no capture given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, DATA_FILE)

    try:
        if options.phases < 8:
            raise CaptureError(f"{options.phases} phases cannot resolve the third harmonic")
        time, columns = read_capture(path)
        held = sample(time, columns[0], 1e-9 * options.start_ns, options.frequency, options.phases)
        hd3, amplitude = harmonic_dbc(held, 3)
        if len(columns) > 1:
            reference = sample(time, columns[1], 1e-9 * options.start_ns, options.frequency, options.phases)
            input_hd3, _ = harmonic_dbc(reference, 3)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"hd3_dbc = {hd3:.4g}")
    print(f"held_amplitude_v = {amplitude:.5g}")
    if len(columns) > 1:
        print(f"input_hd3_dbc = {input_hd3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
