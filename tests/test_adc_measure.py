import math
from pathlib import Path

import numpy as np
import pytest

import adc_measure as measure  # noqa: E402

VDD, VREF = 1.2, 1.0
LSB = 2 * VREF / 1024


# SYNTHETIC WHOLE-ADC WAVEFORMS

def frames(codes, vins, current=None, reference=None, period=200e-9, step=0.5e-9):
    """SAMPLE high in cycle 20 of each frame, DONE in cycle 0 of the next, DOUT valid from DONE."""
    count = len(codes)
    time = np.arange(0, (count + 1) * period + 10e-9, step)
    cycle = np.floor(time / 5e-9).astype(int)
    frame, phase = cycle // 40, cycle % 40
    sample = np.where(phase == 20, VDD, 0.0)
    done = np.where((phase == 0) & (frame >= 1) & (frame <= count), VDD, 0.0)
    waves = {"time": time, "v(sample)": sample, "v(done)": done}
    shown = np.array([codes[min(max(f - 1, 0), count - 1)] for f in frame])
    for bit in range(10):
        waves[f"v(dout{bit})"] = np.where((shown >> bit) & 1, VDD, 0.0)
    held = np.array([vins[min(f, count - 1)] for f in frame])
    waves["v(inp_src)"] = 0.5 + held / 2
    waves["v(inn_src)"] = 0.5 - held / 2
    drawn = current(time) if current else np.full_like(time, 50e-6)
    waves["i(vdda)"] = -0.6 * drawn
    waves["i(vddd)"] = -0.4 * drawn
    waves["i(lbond)"] = reference(time) if reference else np.full_like(time, 12e-6)
    return waves


def write(waves, path):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def centre(code):
    return (code - 512 + 0.5) * LSB


# IDEAL TRANSFER

def test_ideal_code_at_centres_and_edges():
    assert measure.ideal_code(centre(64), VREF) == 64
    assert measure.ideal_code(centre(960), VREF) == 960
    assert measure.ideal_code(0.0, VREF) == 512
    assert measure.ideal_code(-1e-9, VREF) == 511
    assert measure.ideal_code(5.0, VREF) == 1023
    assert measure.ideal_code(-5.0, VREF) == 0


# CODES AND CODE ERROR

def test_codes_decoded_from_bits():
    codes = [64, 288, 512, 736, 960]
    results = measure.conversions(frames(codes, [centre(c) for c in codes]), VDD)
    assert [code for _, _, code in results] == codes
    assert measure.code_error_lsb(results, VREF) == 0


@pytest.mark.parametrize("wrong", [[65, 288, 512, 736, 958], [64, 286, 512, 736, 961]])
def test_code_error_takes_the_worst_either_way(wrong):
    levels = [64, 288, 512, 736, 960]
    results = measure.conversions(frames(wrong, [centre(c) for c in levels]), VDD)
    assert measure.code_error_lsb(results, VREF) == 2


def test_code_error_sign_of_input_matters():
    # A swapped input pair reads 1023 - code: caught as a large error.
    levels = [64, 960]
    results = measure.conversions(frames(levels, [-centre(c) for c in levels]), VDD)
    assert measure.code_error_lsb(results, VREF) > 800


def test_undecided_bit_fails():
    waves = frames([512, 512], [centre(512)] * 2)
    waves["v(dout3)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        measure.conversions(waves, VDD)


def test_no_conversion_fails():
    waves = frames([512], [0.0])
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="no conversion"):
        measure.conversions(waves, VDD)


# TOP-PLATE RESIDUES

def with_decisions(waves, residues_lsb, attenuation, steps=4):
    """Comparator clock edges in the last cycles of each frame, the top plates holding the given residues before each."""
    time = waves["time"]
    cycle = np.floor(time / 5e-9).astype(int)
    frame, phase = cycle // 40, cycle % 40
    within = time - 5e-9 * cycle
    first = 40 - steps
    deciding = (phase >= first) & (frame < len(residues_lsb))
    waves["v(xadc.clkc)"] = np.where(deciding & (within < 2.5e-9), VDD, 0.0)
    difference = np.zeros_like(time)
    for index, values in enumerate(residues_lsb):
        for step, value in enumerate(values):
            # the residue settles while the clock is low and holds through the edge
            late = (phase == first + step - 1) & (within >= 2.5e-9)
            early = (phase == first + step) & (within < 2.5e-9)
            held = (frame == index) & (late | early)
            difference[held] = value * attenuation * LSB
    waves["v(xadc.topn)"] = 0.5 + difference / 2
    waves["v(xadc.topp)"] = 0.5 - difference / 2
    return waves


def test_residues_known_answer_and_scale():
    residues = [[12.0, -3.0, 0.75, -0.25], [-40.0, 6.0, -1.5, 0.5]]
    waves = with_decisions(frames([100, 900], [centre(100), centre(900)]), residues, 0.9)
    results = measure.conversions(waves, VDD)
    found = measure.decision_residues(waves, results, VDD, 0.9, LSB)
    assert [list(values) for values in found] == [pytest.approx(values, abs=1e-6) for values in residues]
    halved = measure.decision_residues(waves, results, VDD, 1.8, LSB)
    assert list(halved[1]) == pytest.approx([value / 2 for value in residues[1]], abs=1e-6)


def test_residue_sign_follows_the_n_plate():
    waves = with_decisions(frames([100], [centre(100)]), [[2.0, 1.0, -1.0, 0.5]], 0.9)
    waves["v(xadc.topn)"], waves["v(xadc.topp)"] = waves["v(xadc.topp)"], waves["v(xadc.topn)"]
    found = measure.decision_residues(waves, measure.conversions(waves, VDD), VDD, 0.9, LSB)
    assert list(found[0]) == pytest.approx([-2.0, -1.0, 1.0, -0.5], abs=1e-6)


def test_residues_without_the_clock_fail():
    waves = with_decisions(frames([100], [centre(100)]), [[2.0, 1.0, -1.0, 0.5]], 0.9)
    results = measure.conversions(waves, VDD)
    del waves["v(xadc.clkc)"]
    with pytest.raises(measure.MeasureError):
        measure.decision_residues(waves, results, VDD, 0.9, LSB)


def test_residues_without_a_clock_edge_fail():
    waves = with_decisions(frames([100], [centre(100)]), [[2.0, 1.0, -1.0, 0.5]], 0.9)
    waves["v(xadc.clkc)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.decision_residues(waves, measure.conversions(waves, VDD), VDD, 0.9, LSB)


# SUPPLY CURRENT

def test_mean_current_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = 1e-4 * (1 + np.sin(2 * math.pi * time / 1e-7))
    assert measure.mean_current(time, current, 0, 1e-6) == pytest.approx(1e-4, rel=1e-3)
    ramp = np.linspace(0, 2e-4, 1001)
    assert measure.mean_current(time, ramp, 0.5e-6, 1e-6) == pytest.approx(1.5e-4, rel=1e-6)


def test_mean_current_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, np.ones(11), 0, 2e-6)


def test_supply_current_sign_and_sum():
    codes = [512] * 4
    waves = frames(codes, [0.0] * 4, current=lambda t: np.full_like(t, 80e-6))
    assert measure.supply_current(waves, VDD) == pytest.approx(80e-6, rel=1e-9)


def test_supply_current_over_whole_frames_only():
    # A burst in the first, partial frame lies before the first DONE and is excluded.
    burst = lambda t: np.where(t < 150e-9, 1e-3, 40e-6)  # noqa: E731
    waves = frames([512] * 4, [0.0] * 4, current=burst)
    assert measure.supply_current(waves, VDD) == pytest.approx(40e-6, rel=1e-6)


def test_reference_current_into_the_pin_over_whole_frames():
    # Flows into VREFP, so it stays positive; a burst before the first DONE is excluded.
    burst = lambda t: np.where(t < 150e-9, -1e-3, 9e-6)  # noqa: E731
    waves = frames([512] * 4, [0.0] * 4, reference=burst)
    assert measure.reference_current(waves, VDD) == pytest.approx(9e-6, rel=1e-6)


def test_reference_current_needs_two_frames():
    waves = frames([512], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.reference_current(waves, VDD)


# SINE FIT

def test_sine_fit_known_amplitude_phase_offset():
    times = np.arange(16) * 200e-9
    frequency = 7 / 16 * 5e6
    values = 300 * np.cos(2 * math.pi * frequency * times + 0.3) + 512
    amplitude, phase, offset, residuals = measure.sine_fit(times, values, frequency)
    assert amplitude == pytest.approx(300, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(512, rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-6


def test_sndr_of_ideal_quantizer_near_theory():
    times = np.arange(64) * 200e-9
    frequency = 29 / 64 * 5e6
    amplitude = 0.944 * 512
    codes = np.floor(amplitude * np.sin(2 * math.pi * frequency * times + 0.1) + 512)
    sndr = measure.sndr_db(times, codes, frequency)
    assert 59.5 < sndr < 63.5


def test_sndr_falls_6db_with_doubled_error():
    times = np.arange(16) * 200e-9
    frequency = 7 / 16 * 5e6
    clean = 450 * np.sin(2 * math.pi * frequency * times) + 512
    error = np.where(np.arange(16) % 2, 1.0, -1.0)
    one = measure.sndr_db(times, clean + error, frequency)
    two = measure.sndr_db(times, clean + 2 * error, frequency)
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sine_fit_too_few_samples_fails():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit([0, 1, 2], [1, 2, 3], 1.0)


def test_wrong_input_frequency_fails():
    times = np.arange(16) * 200e-9
    vin = 0.9 * np.sin(2 * math.pi * 7 / 16 * 5e6 * times)
    results = [(t, v, 0) for t, v in zip(times, vin)]
    measure.check_input_frequency(results, 7 / 16 * 5e6)
    with pytest.raises(measure.MeasureError, match="no sine"):
        measure.check_input_frequency(results, 5 / 16 * 5e6)


# FILES AND COMMAND LINE

def test_command_line_ladder(tmp_path, monkeypatch, capsys):
    codes = [64, 288, 513, 736, 960]
    path = write(frames(codes, [centre(c) for c in [64, 288, 512, 736, 960]]), tmp_path / "adc.txt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert measure.main(["ladder", "--data", str(path), "--conversions", "5"]) == 0
    out = capsys.readouterr().out
    assert "code_error_lsb = 1" in out
    assert "supply_current_ua = 50" in out
    assert "reference_current_ua = 12" in out


def test_command_line_wrong_count_fails(tmp_path, monkeypatch):
    path = write(frames([512] * 3, [0.0] * 3), tmp_path / "adc.txt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert measure.main(["ladder", "--data", str(path), "--conversions", "5"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert measure.main(["ladder", "--data", str(tmp_path / "none.txt"), "--conversions", "5"]) == 1


def test_missing_corner_parameter_fails(tmp_path, monkeypatch):
    path = write(frames([512] * 2, [0.0] * 2), tmp_path / "adc.txt")
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert measure.main(["ladder", "--data", str(path), "--conversions", "1"]) == 1


@pytest.mark.parametrize("damage", ["garbled", "truncated_row", "shuffled", "nan"])
def test_damaged_file_fails(tmp_path, damage):
    path = write(frames([512] * 2, [0.0] * 2), tmp_path / "adc.txt")
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 3)
    elif damage == "truncated_row":
        lines[7] = " ".join(lines[7].split()[:-2])
    elif damage == "shuffled":
        lines[3], lines[40] = lines[40], lines[3]
    else:
        words = lines[9].split()
        words[2] = "nan"
        lines[9] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)
