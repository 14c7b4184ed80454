"""Ladder bench: the blocks and the trim first, then five levels on transistors with the picked set and through the model."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import adc, blocks
from model.bench import trim_die
from model.sets import LSB_V, SPECS, build_sets

import adc_measure as measure  # noqa: E402  (tools/, put on the path by model.blocks)
import sine_runs  # noqa: E402

DECK = blocks.ROOT / "benches" / "ladder.sp"
CONVERSIONS = 5
PROBES = "v(xadc.topp) v(xadc.topn) v(xadc.clkc) v(xadc.rdy_cmp) v(xadc.dec_cmp) v(done)"
# Decisions at the end of each conversion whose top-plate residues are compared with the model's.
RESIDUE_DECISIONS = 4


def deck(header, netlist, trim):
    """The ladder deck with TRIM set, the whole ADC from the netlist under test and the top plates written out."""
    text = DECK.read_text()
    lines = text.splitlines()
    body = "\n".join(line for line in lines[1:] if not re.match(r"(?i)\.include\s+\.\./ip/una_sarcode\.spice", line))
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda m: f".include {(DECK.parent / m[1]).resolve()}", body)
    if not re.search(r"(?im)^\.param trim1=\d trim0=\d$", body):
        raise blocks.BlockError(f"{DECK}: no '.param trim1=N trim0=N' line to set the trim with")
    body = re.sub(r"(?im)^\.param trim1=\d trim0=\d$", f".param trim1={trim >> 1} trim0={trim & 1}", body)
    if ".endc" not in body or not re.search(r"(?im)^\.save ", body):
        raise blocks.BlockError(f"{DECK}: no .save line or .endc to add the top plates to")
    body = body.replace(".endc", f"wrdata probe.txt {PROBES}\n.endc", 1)
    body = re.sub(r"(?im)^(\.save .*)$", lambda m: f"{m[1]} {PROBES}", body, count=1)
    top = sine_runs.top_level(Path(netlist).read_text())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{top}\n{body}\n"


def model_conversion(corner, p, vin_volts):
    """The same levels through the model of this corner's transistors, noise and mismatch off.

    Returns the conversion and each decision's residue, the held input less
    the settled DAC value Vact(k), in LSB.
    """
    die = corner.die(noise_on=False)
    vin = np.asarray(vin_volts) / LSB_V
    conversion = adc.convert(die, p, vin)
    held = adc.sampled(die, vin, None)
    return conversion, held[:, None] - conversion.actual


def residue_agreement(transistor, modelled, steps, last=RESIDUE_DECISIONS):
    """Largest difference of the last decisions' residues, transistors against the model, in LSB."""
    worst = 0.0
    for index, (measured, model) in enumerate(zip(transistor, modelled)):
        if len(measured) != steps:
            raise measure.MeasureError(f"conversion {index} shows {len(measured)} comparator clock edges, "
                                       f"not the {steps} decisions of the picked set")
        worst = max(worst, float(np.max(np.abs(np.asarray(measured[-last:]) - model[-last:]))))
    return worst


def written_set(text, process):
    """The set that the tester wrote on a die of this process, from 'tt=binary,ss=A,ff=binary'."""
    names = {spec.name for spec in SPECS}
    written = {}
    for item in text.split(","):
        key, _, name = item.partition("=")
        if not key.strip() or name.strip() not in names:
            raise blocks.BlockError(f"--written: '{item}' is not PROCESS=SET with SET one of {sorted(names)}")
        written[key.strip()] = name.strip()
    if process not in written:
        raise blocks.BlockError(f"--written names no set for process {process}")
    return written[process]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.ladder", description=__doc__)
    parser.add_argument("--written", help="convert with the set that the tester wrote on each process "
                                          "(tt=binary,ss=A,ff=binary) in place of the model's trim at the corner")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, _ = blocks.environment()
        vref = measure.environment_number("SIGNOFF_VREF")
        corner = blocks.corner()
    except (blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sets = build_sets()
    if arguments.written:
        try:
            name = written_set(arguments.written, os.environ.get("SIGNOFF_PROCESS", ""))
        except blocks.BlockError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"note: set {name}, written by the tester on this process")
    else:
        _, chosen, _ = trim_die(corner, sets)
        name = chosen.name
    picked = next(spec for spec in SPECS if spec.name == name)
    print(f"picked_steps = {picked.steps}")

    try:
        run = folder / "adc"
        sine_runs.simulate(run, deck(header, netlist, picked.trim))
        log = (run / "run.log").read_text(errors="replace")
        vcmt = re.findall(rf"(?m)^vcmt_error_mv\s*=\s*({blocks.NUMBER})\s*$", log)
        if len(vcmt) != 1:
            raise measure.MeasureError("the deck printed no single vcmt_error_mv")
        waves = measure.read_waveforms(run / "adc.txt")
        results = measure.conversions(waves, vdd)
        if len(results) != CONVERSIONS:
            raise measure.MeasureError(f"{len(results)} conversions completed, not {CONVERSIONS}")
        conversion, model_residues = model_conversion(corner, sets[name], [vin for _, vin, _ in results])
        modelled = conversion.codes
        residues = measure.decision_residues(measure.read_waveforms(run / "probe.txt"), results, vdd,
                                             corner["attenuation"], LSB_V)
        for index, ((instant, vin, code), model_code) in enumerate(zip(results, modelled)):
            print(f"conversion {index}: t = {instant * 1e9:.2f} ns, vin = {vin * 1e3:.3f} mV, "
                  f"code {code}, model {model_code}, ideal {measure.ideal_code(vin, vref)}")
            print(f"conversion {index} residues (LSB): transistors "
                  + " ".join(f"{value:.2f}" for value in residues[index])
                  + ", model " + " ".join(f"{value:.2f}" for value in model_residues[index]))
        print(f"code_error_lsb = {measure.code_error_lsb(results, vref):g}")
        model_errors = [int(m) - measure.ideal_code(vin, vref) for (_, vin, _), m in zip(results, modelled)]
        print(f"model_code_error_lsb = {max(abs(e) for e in model_errors):g}")
        print(f"model_agreement_lsb = {max(abs(int(m) - code) for (_, _, code), m in zip(results, modelled)):g}")
        print(f"residue_agreement_lsb = {residue_agreement(residues, model_residues, picked.steps):.3g}")
        print(f"supply_current_ua = {measure.supply_current(waves, vdd) * 1e6:.4g}")
        print(f"reference_current_ua = {measure.reference_current(waves, vdd) * 1e6:.4g}")
        print(f"vcmt_error_mv = {float(vcmt[0]):.4g}")
    except (RuntimeError, measure.MeasureError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
