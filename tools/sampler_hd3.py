#!/usr/bin/env python3
"""Third harmonic of the held differential bottom-plate voltage, from one input period."""

import argparse
import math
import sys

import numpy as np

from waveform_table import capture_path, read_table

DATA_FILE = "sampler_hd3.dat"


class CaptureError(Exception):
    pass


def read_capture(path):
    names, data = read_table(path, CaptureError)
    return data[:, 0], [data[:, column] for column in range(1, len(names))]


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

    path = capture_path(options.capture, DATA_FILE)
    if path is None:
        print("error: no capture given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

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
