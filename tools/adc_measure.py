#!/usr/bin/env python3
"""Codes, static error, sine-fit SNDR and supply current from a whole-ADC transient."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from waveform_table import read_table

BITS = 10
LEVELS = 2 ** BITS


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def read_waveforms(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    names, data = read_table(path, MeasureError)
    return dict(zip(names, data.T))


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveforms have no column {name}")
    return waves[name]


# EDGES AND CODES

def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    return float(np.interp(moment, time, signal))


def conversions(waves, vdd, settle=0.5e-9):
    """(sampling instant, differential input at the pins' sources, code) for each completed conversion.

    SAMPLE rises with the clock edge that opens the top switch, which is the
    sampling instant; the code is read while the next DONE is high.
    """
    time = column(waves, "time")
    threshold = vdd / 2
    samples = rising_edges(time, column(waves, "v(sample)"), threshold)
    dones = rising_edges(time, column(waves, "v(done)"), threshold)
    bits = [column(waves, f"v(dout{bit})") for bit in range(BITS)]
    found = []
    for instant in samples:
        later = dones[dones > instant]
        if not len(later):
            break
        moment = later[0] + settle
        code = 0
        for bit in range(BITS):
            level = value_at(time, bits[bit], moment)
            if abs(level - threshold) < 0.25 * vdd:
                raise MeasureError(f"DOUT{bit} is at {level:.3f} V at {moment:.4g} s, neither 0 nor 1")
            code |= (level > threshold) << bit
        vin = value_at(time, column(waves, "v(inp_src)"), instant) - value_at(time, column(waves, "v(inn_src)"), instant)
        found.append((instant, vin, code))
    if not found:
        raise MeasureError("no conversion completed in the run")
    return found


def ideal_code(vin, vref):
    """code = floor(vin / LSB) + 512, clipped, with LSB = 2 VREF / 1024."""
    lsb = 2 * vref / LEVELS
    return int(min(max(math.floor(vin / lsb) + LEVELS // 2, 0), LEVELS - 1))


def code_error_lsb(results, vref):
    """Largest |code - ideal code| over the conversions, in LSB."""
    if not results:
        raise MeasureError("no conversions to judge")
    return max(abs(code - ideal_code(vin, vref)) for _, vin, code in results)



# TOP-PLATE RESIDUES

def decision_residues(waves, results, vdd, attenuation, lsb, clock="v(xadc.clkc)", top_p="v(xadc.topp)",
                      top_n="v(xadc.topn)"):
    """Top-plate residue at each decision of each conversion, in LSB at the input.

    A decision is taken where the comparator clock rises through a tenth of
    VDD, before its kick reaches the plates. The residue is the N plate less
    the P plate, so it is positive where the input lies above the DAC level,
    divided by the top-plate attenuation times the LSB.
    """
    if not attenuation > 0 or not lsb > 0:
        raise MeasureError("attenuation and LSB must be positive")
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, clock), 0.1 * vdd)
    dones = rising_edges(time, column(waves, "v(done)"), vdd / 2)
    difference = column(waves, top_n) - column(waves, top_p)
    residues = []
    for instant, _, _ in results:
        later = dones[dones > instant]
        if not len(later):
            raise MeasureError(f"no DONE after the sampling instant at {instant:.4g} s")
        inside = edges[(edges > instant) & (edges < later[0])]
        if not len(inside):
            raise MeasureError(f"no comparator clock edge in the conversion sampled at {instant:.4g} s")
        residues.append(np.interp(inside, time, difference) / (attenuation * lsb))
    return residues

# SUPPLY CURRENT

def mean_current(time, current, start, stop):
    """Trapezoidal mean of a current over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_current(waves, vdd):
    """Mean current drawn from VDDA and VDDD over the whole frames between the first and last DONE."""
    time = column(waves, "time")
    dones = rising_edges(time, column(waves, "v(done)"), vdd / 2)
    if len(dones) < 2:
        raise MeasureError("fewer than two DONE pulses, so no whole frame to average over")
    # A source's branch current is negative while it delivers power.
    drawn = -(column(waves, "i(vdda)") + column(waves, "i(vddd)"))
    return mean_current(time, drawn, dones[0], dones[-1])


def reference_current(waves, vdd):
    """Mean current into the VREFP pin over the same whole frames."""
    time = column(waves, "time")
    dones = rising_edges(time, column(waves, "v(done)"), vdd / 2)
    if len(dones) < 2:
        raise MeasureError("fewer than two DONE pulses, so no whole frame to average over")
    return mean_current(time, column(waves, "i(lbond)"), dones[0], dones[-1])


# SINE FIT

def sine_fit(times, values, frequency):
    """Three-parameter least-squares fit at a known frequency: (amplitude, phase, offset, residuals)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) != len(values) or len(values) < 4:
        raise MeasureError("a sine fit needs at least four samples")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residuals = values - basis @ np.array([a, b, offset])
    return math.hypot(a, b), math.atan2(-b, a), offset, residuals


def sndr_db(times, codes, frequency):
    amplitude, _, _, residuals = sine_fit(times, codes, frequency)
    noise = float(np.mean(residuals ** 2))
    if noise <= 0:
        raise MeasureError("the fit left no residual, which 10-bit codes cannot give")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def check_input_frequency(results, frequency):
    """The input source itself must be a sine at the given frequency, or the fit is of the wrong tone."""
    times = [instant for instant, _, _ in results]
    inputs = [vin for _, vin, _ in results]
    amplitude, _, _, residuals = sine_fit(times, inputs, frequency)
    if amplitude <= 0 or np.sqrt(np.mean(residuals ** 2)) > 1e-3 * amplitude:
        raise MeasureError(f"the input samples are no sine at {frequency:.6g} Hz")


# COMMAND LINE

def environment_number(name, default=None):
    text = os.environ.get(name, default)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ladder"], help="the ladder bench; tools/sine_runs.py measures the sine bench")
    parser.add_argument("--data", help="waveform file (default: adc.txt in $SIGNOFF_DIR)")
    parser.add_argument("--conversions", type=int, required=True, help="conversions the bench must complete")
    arguments = parser.parse_args(argv)
    try:
        data = arguments.data or Path(os.environ.get("SIGNOFF_DIR", "."), "adc.txt")
        vdd = environment_number("SIGNOFF_VDD")
        vref = environment_number("SIGNOFF_VREF")
        waves = read_waveforms(data)
        results = conversions(waves, vdd)
        if len(results) != arguments.conversions:
            raise MeasureError(f"{len(results)} conversions completed, not {arguments.conversions}")
        for index, (instant, vin, code) in enumerate(results):
            print(f"conversion {index}: t = {instant * 1e9:.2f} ns, vin = {vin * 1e3:.3f} mV, "
                  f"code {code}, ideal {ideal_code(vin, vref)}")
        print(f"code_error_lsb = {code_error_lsb(results, vref):g}")
        print(f"supply_current_ua = {supply_current(waves, vdd) * 1e6:.4g}")
        print(f"reference_current_ua = {reference_current(waves, vdd) * 1e6:.4g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
