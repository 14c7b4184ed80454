import math

import numpy as np
import pytest

import dac_mixed

TAU = 0.6e-9
DELAY = 0.15e-9
LSB = 0.9e-3
VDD = 1.2
STEP = 20e-12

STEPS = {"single": (512, 768), "down_740_735": (740, 735), "mid_511_512": (511, 512)}


def capture(steps, errors=None, stop_early=None):
    """A capture of the deck's sequence with first-order settling, and an extra lag on the named steps.

    errors maps a step to its extra residue in LSB at 3 ns, against the step's
    direction, decaying with 2 tau.
    """
    errors = errors or {}
    codes, edges = dac_mixed.schedule(steps)
    stop = edges[-1] + 1e-9 * dac_mixed.HOLD_NS
    time = np.arange(0.0, stop, STEP) + 100e-9
    time = time[time < stop]
    top = np.full_like(time, 0.8)
    bits = np.zeros((len(time), dac_mixed.BITS))
    previous = dac_mixed.START_CODE
    levels = [previous] + codes
    for column, bit in enumerate(reversed(range(dac_mixed.BITS))):
        bits[:, column] = VDD * ((previous >> bit) & 1)
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        ramp = np.clip((time - edge) / 100e-12, 0.0, 1.0)
        for column, bit in enumerate(reversed(range(dac_mixed.BITS))):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            bits[:, column] += VDD * (new - old) * ramp
        middle = edge + 50e-12
        since = np.clip(time - middle - DELAY, 0.0, None)
        top += LSB * (after - before) * (1 - np.exp(-since / TAU))
        for name, extra in errors.items():
            if steps[name] == (before, after):
                direction = 1 if after > before else -1
                lag = since - (3e-9 - DELAY)
                top -= direction * LSB * extra * np.exp(-lag / (2 * TAU)) * (since > 0)
    if stop_early is not None:
        keep = time < stop_early
        time, top, bits = time[keep], top[keep], bits[keep]
    return codes, edges, time, top, bits


def write(path, time, top, bits):
    names = ["time", "v(top)"] + [f"v(c{bit})" for bit in reversed(range(dac_mixed.BITS))] + ["v(vrefp)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, top, *bits.T, np.ones_like(time)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def analyse(tmp_path, steps, errors=None):
    codes, edges, time, top, bits = capture(steps, errors)
    return dac_mixed.analyse(time, top, bits, steps, codes, edges, tmp_path)


def expected_prediction(step_lsb, results):
    return step_lsb * math.exp(-(3.0 - results["driver_delay_ns"]) / results["tau_ns"])


# KNOWN ANSWERS

def test_first_order_steps_have_no_mixed_error(tmp_path):
    results = analyse(tmp_path, STEPS)
    assert results["tau_ns"] == pytest.approx(1e9 * TAU, rel=0.02)
    assert results["lsb_v"] == pytest.approx(LSB, rel=1e-3)
    assert results["mixed_error_lsb"] < 0.01
    assert results["single_overshoot_pct"] < 0.01


def test_known_lag_is_measured_with_its_sign(tmp_path):
    results = analyse(tmp_path, STEPS, {"down_740_735": 0.4})
    step = results["down_740_735"]
    assert step["step_lsb"] == pytest.approx(5, rel=1e-3)
    assert step["predicted_lsb"] == pytest.approx(expected_prediction(5, results), rel=0.02)
    assert step["residue_lsb"] == pytest.approx(0.4 + step["predicted_lsb"], abs=0.01)
    assert step["error_lsb"] == pytest.approx(0.4, abs=0.01)
    assert results["mixed_error_lsb"] == pytest.approx(0.4, abs=0.01)


def test_lead_past_the_final_value_is_negative_and_counts_as_wrong_way_free(tmp_path):
    results = analyse(tmp_path, STEPS, {"mid_511_512": -0.3})
    assert results["mid_511_512"]["error_lsb"] == pytest.approx(-0.3, abs=0.01)
    assert results["mixed_error_lsb"] == pytest.approx(0.3, abs=0.01)


def test_wrong_way_excursion(tmp_path):
    codes, edges, time, top, bits = capture(STEPS)
    index = codes.index(735)
    dip = (time > edges[index] + 0.08e-9) & (time < edges[index] + 0.19e-9)  # ahead of the settling
    top = top.copy()
    top[dip] += 7 * LSB  # a down step moving up first
    results = dac_mixed.analyse(time, top, bits, STEPS, codes, edges, tmp_path)
    assert results["down_740_735"]["wrong_way_lsb"] == pytest.approx(7, abs=0.05)
    assert results["wrong_way_max_lsb"] == pytest.approx(7, abs=0.05)


@pytest.mark.parametrize("errors, worst", [
    ({"down_740_735": 0.2, "mid_511_512": -0.5}, "mid_511_512"),
    ({"down_740_735": -0.5, "mid_511_512": 0.2}, "down_740_735"),
])
def test_the_worst_step_is_reported_in_either_order(tmp_path, errors, worst):
    results = analyse(tmp_path, STEPS, errors)
    assert results["worst_step"] == worst
    assert results["mixed_error_lsb"] == pytest.approx(0.5, abs=0.01)


def test_overshoot_of_the_single_step(tmp_path):
    codes, edges, time, top, bits = capture(STEPS)
    ring = (time > edges[0] + 6e-9) & (time < edges[0] + 6.4e-9)
    top = top.copy()
    top[ring] += 0.005 * 256 * LSB
    results = dac_mixed.analyse(time, top, bits, STEPS, codes, edges, tmp_path)
    assert results["single_overshoot_pct"] == pytest.approx(0.5, abs=0.02)


# STEP CHOICE

def test_against_weight():
    assert dac_mixed.against_weight(740, 735) == 27  # bits 4, 3, 1 and 0 rise
    assert dac_mixed.against_weight(511, 512) == 511
    assert dac_mixed.against_weight(512, 768) == 0


def test_worst_transition_of_the_binary_search():
    assert dac_mixed.worst_transition((512, 256, 128, 64, 32, 16, 8, 4, 2, 1)) == (512, 256)


def test_schedule_visits_each_step_once_from_code_512():
    codes, edges = dac_mixed.schedule({**STEPS, "again": (511, 512)})
    assert codes == [768, 740, 735, 511, 512]
    assert np.allclose(np.diff(edges), 1e-9 * dac_mixed.HOLD_NS)


# BAD CAPTURES

@pytest.fixture
def small_plan(monkeypatch):
    monkeypatch.setattr(dac_mixed, "plan_steps", lambda: dict(STEPS))


def test_good_capture_passes_through_main(tmp_path, small_plan, capsys):
    codes, edges, time, top, bits = capture(STEPS)
    path = write(tmp_path / "dac_mixed.dat", time, top, bits)
    assert dac_mixed.main(["--capture", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["mixed_error_lsb"]) < 0.01
    assert float(figures["attenuation"]) == pytest.approx(LSB * 1024, rel=1e-3)


def test_missing_capture_fails(tmp_path, small_plan):
    assert dac_mixed.main(["--capture", str(tmp_path / "absent.dat")]) != 0


def test_truncated_capture_fails(tmp_path, small_plan):
    codes, edges, time, top, bits = capture(STEPS, stop_early=None)
    keep = time < edges[-1] + 2e-9
    path = write(tmp_path / "dac_mixed.dat", time[keep], top[keep], bits[keep])
    assert dac_mixed.main(["--capture", str(path)]) != 0


def test_garbled_capture_fails(tmp_path, small_plan):
    codes, edges, time, top, bits = capture(STEPS)
    path = write(tmp_path / "dac_mixed.dat", time, top, bits)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert dac_mixed.main(["--capture", str(path)]) != 0


def test_cut_row_fails(tmp_path, small_plan):
    codes, edges, time, top, bits = capture(STEPS)
    path = write(tmp_path / "dac_mixed.dat", time, top, bits)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert dac_mixed.main(["--capture", str(path)]) != 0


def test_other_code_sequence_fails(tmp_path, small_plan):
    codes, edges, time, top, bits = capture({**STEPS, "down_740_735": (741, 735)})
    path = write(tmp_path / "dac_mixed.dat", time, top, bits)
    assert dac_mixed.main(["--capture", str(path)]) != 0


def test_flat_top_plate_fails(tmp_path, small_plan):
    codes, edges, time, top, bits = capture(STEPS)
    path = write(tmp_path / "dac_mixed.dat", time, np.full_like(top, 0.8), bits)
    assert dac_mixed.main(["--capture", str(path)]) != 0
