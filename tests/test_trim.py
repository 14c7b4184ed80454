import math

import numpy as np
import pytest

from model import adc, trim
from test_model import derived, die  # noqa: F401  (the fixture and the die of the model tests)


def residues(tau, update, cycles, step=255):
    return [(t, step * math.exp(-(t - update) / tau)) for t in cycles]


# FIT

@pytest.mark.parametrize("tau, update", [(1.1, 2.0), (0.3, 1.1)])
def test_synthetic_dac_is_estimated_within_ten_percent(derived, tau, update):
    rng = np.random.default_rng(11)
    fit = trim.tau_capture(die(tau_ns=tau, update_ns=update), derived["C"], rng, shortest_ns=update + 0.3)
    assert not fit.ringing
    assert fit.tau_ns == pytest.approx(tau, rel=0.10)
    assert fit.update_ns == pytest.approx(update, abs=0.2)


def test_ringing_dac_is_flagged_not_fitted(derived):
    rng = np.random.default_rng(12)
    fit = trim.tau_capture(die(tau_ns=0.6, ringing=0.3), derived["C"], rng, shortest_ns=2.0)
    assert fit.ringing
    assert fit.tau_ns is None


def test_ringing_die_keeps_set_c(derived):
    chosen = trim.pick(die(tau_ns=0.6, ringing=0.3), derived, np.random.default_rng(13), 2.0)
    assert chosen.name == "C"
    assert "fit" in chosen.reasons


def test_fit_known_answer():
    fit = trim.fit_settling(residues(0.5, 1.5, [3.0, 3.25, 3.5, 3.75]), 255)
    assert fit.tau_ns == pytest.approx(0.5, rel=1e-6)
    assert fit.update_ns == pytest.approx(1.5, rel=1e-6)


def test_fit_takes_the_cycles_in_either_order():
    points = residues(0.5, 1.5, [3.0, 3.25, 3.5, 3.75])
    assert trim.fit_settling(points[::-1], 255).tau_ns == pytest.approx(0.5, rel=1e-6)


def test_overshoot_is_flagged():
    points = residues(0.5, 1.5, [3.0, 3.25, 3.5]) + [(3.75, -2.0)]
    fit = trim.fit_settling(points, 255)
    assert fit.ringing and fit.tau_ns is None


def test_residue_off_the_line_is_flagged():
    points = residues(0.5, 1.5, [3.0, 3.25, 3.5, 3.75])
    points[1] = (3.25, points[1][1] * 3)
    assert trim.fit_settling(points, 255).ringing


def test_too_few_usable_cycles_fit_nothing():
    fit = trim.fit_settling(residues(0.5, 1.5, [4.5, 4.75, 5.0]), 255)
    assert fit.tau_ns is None and not fit.ringing


def test_every_ringing_condition_is_listed():
    points = residues(0.5, 1.5, [3.0, 3.25, 3.5, 3.75]) + [(4.0, -2.0)]
    points[1] = (3.25, points[1][1] * 3)
    assert set(trim.ringing_flags(points, 255)) == {"overshoot", "spread", "rising"}
    assert trim.ringing_flags(residues(0.5, 1.5, [3.0, 3.25, 3.5, 3.75]), 255) == {}


# CYCLE SWEEP

def test_sweep_stops_at_the_shortest_cycle():
    points = trim.sweep_cycles(lambda t: 255 * math.exp(-(t - 1.5) / 0.5), 2.55)
    assert [t for t, _ in points] == pytest.approx([round(5.0 - 0.1 * i, 6) for i in range(25)])


def test_sweep_stops_past_64_lsb():
    points = trim.sweep_cycles(lambda t: 255 * math.exp(-(t - 1.5) / 0.5), 1.0)
    assert points[-1][0] == pytest.approx(2.1)
    assert points[-1][1] > trim.RESIDUE_MAX_LSB
    assert points[-2][1] <= trim.RESIDUE_MAX_LSB


def test_sweep_adds_longer_cycles_until_three_are_usable():
    points = trim.sweep_cycles(lambda t: 255 * math.exp(-(t - 2.9) / 0.7), 4.95)
    assert [t for t, _ in points] == pytest.approx([5.0, 5.1, 5.2])


# BRACKETS

def test_threshold_of_a_clean_step():
    vin = np.linspace(0, 10, 101)
    assert trim.threshold(vin, vin > 3.33) == pytest.approx(3.35)
    assert trim.threshold(vin[::-1], vin[::-1] > 3.33) == pytest.approx(3.35)


def test_threshold_needs_a_change():
    vin = np.linspace(0, 10, 101)
    with pytest.raises(trim.TrimError):
        trim.threshold(vin, vin > 20)


def test_second_step_residue_known_answer(derived):
    # noise off: residue is p(2) exp(-(T - t_u) / tau), whatever the threshold does with the code
    quiet = die(tau_ns=0.5, update_ns=1.5, noise_lsb=0, ktc_lsb=0, offset_lsb=0.7,
                threshold_codes=(0, 1023), threshold_lsb=(-1.0, 0.5))
    record = trim.capture(quiet, derived["C"], None, cycle_ns=3.0, step_lsb=1 / 16)
    reference = trim.capture(quiet, derived["C"], None, cycle_ns=20.0, step_lsb=1 / 16)
    assert trim.second_step_residue(record, reference) == pytest.approx(255 * math.exp(-3), abs=0.1)


# CAPTURES

@pytest.fixture(scope="module")
def record(derived):
    return trim.capture(die(), derived["C"], np.random.default_rng(4), step_lsb=1 / 8)


def test_good_capture_passes(record, derived):
    trim.check_capture(record, len(derived["C"]))


def test_shuffled_capture_fails(record):
    order = np.random.default_rng(1).permutation(len(record.vin_lsb))
    shuffled = trim.Capture(record.vin_lsb[order], record.decisions[order], record.codes[order], record.cycle_ns)
    with pytest.raises(trim.TrimError):
        trim.check_capture(shuffled)
    with pytest.raises(trim.TrimError):
        trim.transitions(shuffled)


def test_truncated_capture_fails(record, derived):
    half = len(record.vin_lsb) // 2
    cut = trim.Capture(record.vin_lsb[:half], record.decisions[:half], record.codes[:half], record.cycle_ns)
    with pytest.raises(trim.TrimError):
        trim.check_capture(cut)
    fewer = trim.Capture(record.vin_lsb, record.decisions[:, :-1], record.codes, record.cycle_ns)
    with pytest.raises(trim.TrimError):
        trim.check_capture(fewer, len(derived["C"]))


def test_garbled_decision_fails(record):
    garbled = record.decisions.copy()
    garbled[10, 3] = 0
    with pytest.raises(trim.TrimError):
        trim.check_capture(trim.Capture(record.vin_lsb, garbled, record.codes, record.cycle_ns))


# PICK

def test_fast_die_takes_the_fewest_steps(derived):
    chosen = trim.pick(die(tau_ns=0.27, update_ns=1.15), derived, np.random.default_rng(21), 1.5)
    assert chosen.name == "binary"


def test_slow_die_takes_more_steps(derived):
    chosen = trim.pick(die(tau_ns=0.66, update_ns=2.8), derived, np.random.default_rng(22), 3.0)
    assert chosen.name in ("B", "C")
    assert "binary" in chosen.reasons and "A" in chosen.reasons


def test_transitions_of_an_ideal_ramp():
    vin = trim.ramp(1 / 4)
    record = trim.Capture(vin, np.ones((len(vin), 10), dtype=int), adc.ideal_codes(vin), 5.0)
    edges = trim.transitions(record)
    assert edges[0] == pytest.approx(-511, abs=1e-9)
    assert edges[511] == pytest.approx(0, abs=1e-9)


def test_fast_die_is_fitted_on_the_fine_cycle_grid(derived):
    # 0.16 ns and a shortest cycle of 1.77 ns, as the fast corner: the residue
    # falls by 1.9 a 0.1 ns step, so three cycles lie between 1 and 64 LSB
    rng = np.random.default_rng(37)
    fit = trim.tau_capture(die(tau_ns=0.16, update_ns=1.23), derived["C"], rng, shortest_ns=1.77)
    assert fit.tau_ns == pytest.approx(0.16, rel=0.1)
    assert fit.update_ns == pytest.approx(1.23, abs=0.1)


def test_slow_die_with_a_long_shortest_cycle_is_fitted_from_longer_cycles(derived):
    # the comparator allows nothing below 4.95 ns, so the nominal cycle is the only short one
    rng = np.random.default_rng(31)
    fit = trim.tau_capture(die(tau_ns=0.7, update_ns=2.9), derived["C"], rng, shortest_ns=4.95)
    assert fit.tau_ns == pytest.approx(0.7, rel=0.1)
    assert max(cycle for cycle, _ in fit.points) > 5.0
