"""Block simulations that give the model its parameters at one corner.

Each block runs as its own bench deck from benches/, with the corner's header
and the netlist under test in place of the deck's own includes, in a folder
of its own under the run folder. Nothing is shared with another bench or kept
for a later run.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import adc, mismatch, trim
from model.sets import LSB_V

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import noise_integrate  # noqa: E402
import sampler_hd3  # noqa: E402
import tau_fit  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TOP_LEVEL = ROOT / "ip" / "una_sarcode.spice"
# Drivers on at the rising edge of cycle 38-M, first decision at that of 40-M.
FIRST_SETTLING_CYCLES = 2
# Amplitude of the sampler bench's input, -0.5 dBFS, in LSB.
SAMPLER_AMPLITUDE_LSB = 0.944 * 2 ** 10 / 2
SAMPLER_PHASES = 16
# Codes of the comparator_threshold deck.
THRESHOLD_CODES = (64, 288, 512, 736, 960)
# Widest bracket of inputs that the threshold search may end with.
THRESHOLD_GAP_V = 50e-6


class BlockError(Exception):
    pass


# DECKS

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def deck_text(bench, header, netlist):
    """The bench deck with the corner's header and the netlist under test in place of its includes.

    A block file whose subcircuits the netlist holds is dropped; a level above
    the listed cells, such as dac_half, stays as the project's file.
    """
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    given = subcircuits(Path(netlist).read_text(errors="replace"))
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match:
            included = (path.parent / match[1]).resolve()
            if not included.is_file():
                raise BlockError(f"{included}: included by {path.name}, but missing")
            if subcircuits(included.read_text()) <= given:
                continue
            line = f".include {included}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def simulate(folder, bench, header, netlist):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(bench, header, netlist))
    with open(folder / "run.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = (folder / "run.log").read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
               or "Timestep too small" in line]
    if done.returncode or trouble:
        raise BlockError(f"{folder / 'run.log'}: ngspice failed ({trouble[0] if trouble else f'exit {done.returncode}'})")
    return text


def figures(text, names, source):
    """The single value of each 'name = number' line."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise BlockError(f"{source}: {len(values)} values of {name}, expected one")
        value = float(values[0])
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} is not finite")
        found[name] = value
    return found


# BLOCKS

def settling(capture):
    """tau and the driver delay from a code step: the delay is where the fitted exponential leaves the old level."""
    time, top, code = tau_fit.read_capture(capture)
    skip, span = 0.5e-9, 3.5e-9
    result = tau_fit.analyse(time, top, code, skip, span, 0.01)
    if result["tau"] is None:
        raise BlockError(f"the DAC rings, overshoot {100 * result['overshoot']:.2g}% of the step")
    edge = result["edge"]
    window = (time >= edge + skip) & (time <= edge + skip + span)
    start = time[window][0]
    before = float(np.interp(edge, time, top))
    _, (final, amplitude) = tau_fit.exponential_residual(time[window] - start, top[window], result["tau"])
    if amplitude * (before - final) <= 0:
        raise BlockError("the fitted settling runs away from the level before the edge")
    delay = start - edge + result["tau"] * math.log(amplitude / (before - final))
    return {"tau_ns": 1e9 * result["tau"], "driver_delay_ns": 1e9 * delay}


def log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_dac(folder):
    """tau, the top-plate attenuation and the driver delay from the DAC half's code step."""
    values = settling(Path(folder) / tau_fit.DATA_FILE)
    values["attenuation"] = figures(log(folder), ["attenuation"], "dac_tau")["attenuation"]
    return values


def read_noise(folder):
    values = noise_integrate.read_figures(Path(folder) / "run.log")
    total, _, _ = noise_integrate.integrate(*(values[name] for name in noise_integrate.NAMES))
    return {"noise_v": total}


def read_timing(folder):
    values = figures(log(folder), ["rdy_ns", "rdy_fall_ns", "decision_ns", "wrong_decisions"], "comparator_timing")
    if values["wrong_decisions"] != 0:
        raise BlockError(f"comparator_timing: {values['wrong_decisions']:g} wrong decisions")
    return {"ready_ns": values["rdy_ns"], "rdy_fall_ns": values["rdy_fall_ns"], "decision_ns": values["decision_ns"]}


def read_clock(folder):
    return {"clock_delay_ns": figures(log(folder), ["clkc_delay_ns"], "clkgen_bbm")["clkc_delay_ns"]}


def read_threshold(folder):
    """Comparator threshold in the DAC's load at each code, from the decisions of the deck's search.

    The split that misclassifies the fewest decisions, as in the trim's
    brackets. The inputs beside it must lie within THRESHOLD_GAP_V.
    """
    points = {}
    for code, value, high in re.findall(rf"(?m)^point code (\d+) vin ({NUMBER}) high ([01])\s*$", log(folder)):
        points.setdefault(int(code), []).append((float(value), high == "1"))
    if set(points) != set(THRESHOLD_CODES):
        raise BlockError(f"comparator_threshold: decisions for codes {sorted(points)}, not {list(THRESHOLD_CODES)}")
    thresholds = []
    for code in THRESHOLD_CODES:
        inputs = np.array([value for value, _ in points[code]])
        highs = np.array([high for _, high in points[code]])
        try:
            threshold = trim.threshold(inputs, highs)
        except trim.TrimError as error:
            raise BlockError(f"comparator_threshold at code {code}: {error}") from None
        gap = inputs[inputs > threshold].min() - inputs[inputs < threshold].max()
        if gap > THRESHOLD_GAP_V:
            raise BlockError(f"comparator_threshold at code {code}: the search ended {1e6 * gap:.0f} uV wide")
        thresholds.append(threshold)
    return {"threshold_v": tuple(thresholds)}


def read_sampler(folder):
    """The held signal's third harmonic as a cubic term v + c v^3 of the input in LSB.

    The bench gives the magnitude only, so the term is taken as compressive.
    """
    time, columns = sampler_hd3.read_capture(Path(folder) / sampler_hd3.DATA_FILE)
    held = sampler_hd3.sample(time, columns[0], 400e-9, 2.1875e6, SAMPLER_PHASES)
    hd3_dbc, _ = sampler_hd3.harmonic_dbc(held, 3)
    cubic = -4 * 10 ** (hd3_dbc / 20) / SAMPLER_AMPLITUDE_LSB ** 2
    return {"hd3_dbc": hd3_dbc, "cubic_per_lsb2": cubic}


def read_arrays(folder):
    path = Path(folder) / "cdac_caps.log"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    positive, negative = mismatch.arrays(mismatch.read_capacitances(path.read_text(errors="replace")))
    return {"positive": positive, "negative": negative}


def logic_delay_ns(vdd, top_level=TOP_LEVEL):
    """RDY to CODE of the logic at this supply, as the top level's d_cosim delay states it.

    The top level gives it as {vdd < LOW ? SLOW : (vdd > HIGH ? FAST : TYPICAL)}.
    """
    text = Path(top_level).read_text()
    found = re.findall(rf"(?m)^\.param logic_delay\s*=\s*{{vdd < ({NUMBER}) \? ({NUMBER})n : "
                       rf"\(vdd > ({NUMBER}) \? ({NUMBER})n : ({NUMBER})n\)}}\s*$", text)
    if len(found) != 1:
        raise BlockError(f"{top_level}: no single logic_delay line in the expected form")
    low, slow, high, fast, typical = map(float, found[0])
    return slow if vdd < low else fast if vdd > high else typical


def unit_size(netlist):
    """Width and length in um of the cdac unit's cap_cmim, read from the netlist under test."""
    text = Path(netlist).read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt\s+cdac_u1\b.*?^\.ends", text)
    if not block:
        raise BlockError(f"{netlist}: no cdac_u1 unit")
    width = re.search(r"(?i)\bw=([\d.]+)u\b", block[0])
    length = re.search(r"(?i)\bl=([\d.]+)u\b", block[0])
    if not (width and length) or "cap_cmim" not in block[0].lower():
        raise BlockError(f"{netlist}: the cdac unit is not a cap_cmim with w and l in um")
    return float(width[1]), float(length[1])


# folder: (bench deck, reader); the arrays come from the mismatch bench's own deck
BLOCKS = {
    "dac": ("dac_tau", read_dac),
    "comparator_noise": ("comparator_noise", read_noise),
    "comparator_timing": ("comparator_timing", read_timing),
    "comparator_threshold": ("comparator_threshold", read_threshold),
    "clock": ("clkgen_bbm", read_clock),
    "sampler": ("sampler_hd3", read_sampler),
    "arrays": (None, read_arrays),
}


def run_block(name, folder, header, netlist):
    bench, reader = BLOCKS[name]
    try:
        if bench is None:
            mismatch.simulate(folder, header, netlist)
        else:
            simulate(folder, bench, header, netlist)
        return reader(folder)
    except (mismatch.BenchError, tau_fit.FitError, noise_integrate.NoiseError, sampler_hd3.CaptureError) as error:
        raise BlockError(f"{name}: {error}") from None


@dataclass
class Corner:
    """The transistor figures of one corner that the model takes."""

    values: dict
    vdd: float
    kelvin: float

    def __getitem__(self, name):
        return self.values[name]

    @property
    def logic_delay_ns(self):
        return logic_delay_ns(self.vdd)

    @property
    def update_ns(self):
        """CLK edge to the code at the bottom plates: the comparator clock, RDY, the code register, the drivers."""
        return self["clock_delay_ns"] + self["ready_ns"] + self.logic_delay_ns + self["driver_delay_ns"]

    def die(self, seed=None, offset_sigma_v=0.0, mismatch_on=False, noise_on=True):
        """A die of this corner; with a seed, its units and a random offset on top of the threshold are drawn."""
        attenuation = self["attenuation"]
        positive, negative = self["positive"], self["negative"]
        offset = 0.0
        if seed is not None:
            rng = np.random.default_rng(seed)
            if mismatch_on:
                sigma = adc.unit_sigma(*self["unit_um"])
                positive, negative = adc.drawn_arrays(positive, negative, sigma, rng)
            offset += offset_sigma_v * rng.standard_normal()
        die = adc.Die(
            tau_ns=self["tau_ns"],
            update_ns=self.update_ns,
            first_settling_ns=FIRST_SETTLING_CYCLES * adc.CYCLE_NS - self["driver_delay_ns"],
            noise_lsb=self["noise_v"] / attenuation / LSB_V,
            ktc_lsb=adc.ktc_lsb(positive.total, attenuation, self.kelvin),
            offset_lsb=offset / attenuation / LSB_V,
            cubic_per_lsb2=self["cubic_per_lsb2"],
            positive=positive,
            negative=negative,
            threshold_codes=THRESHOLD_CODES,
            threshold_lsb=tuple(v / attenuation / LSB_V for v in self["threshold_v"]),
        )
        return die if noise_on else die.quiet()


def measure(folder, header, netlist, blocks=tuple(BLOCKS)):
    """Run the block benches one after the other and collect their figures.

    One at a time, so that a bench that measures its blocks holds one core,
    which the sign-off run counts on when it starts one bench a core.
    """
    folder = Path(folder)
    values = {"unit_um": unit_size(netlist)}
    for name in blocks:
        values.update(run_block(name, folder / name, header, netlist))
    return values


def read_corner(folder, netlist, vdd, kelvin):
    """The figures of a finished run folder, read again without simulating."""
    values = {"unit_um": unit_size(netlist)}
    for name, (_, reader) in BLOCKS.items():
        values.update(reader(Path(folder) / name))
    return Corner(values, vdd, kelvin)


def environment():
    """Run folder, header, netlist, supply and temperature that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BlockError(f"a corner setting is not a number: {error}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    return folder, header, netlist, vdd, temp + 273.15


def corner(blocks=tuple(BLOCKS)):
    folder, header, netlist, vdd, kelvin = environment()
    return Corner(measure(folder, header, netlist, blocks), vdd, kelvin)

