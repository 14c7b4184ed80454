import numpy as np
import pytest

from model import blocks, ladder
from model.bench import shortest_cycle_ns
import adc_measure as measure  # noqa: E402

CDAC = """.subckt cdac_u1 TOP BOT
xc TOP BOT cap_cmim w=1.8u l=2.2u
.ends cdac_u1
.subckt comparator INP INN CLKC DEC RDY VDD VSS
.ends comparator
"""


# FIGURES

def test_figures_read_back():
    text = "rdy_ns = 1.296000e+00\nnoise   = -2.5e-3\nother line\n"
    assert blocks.figures(text, ["rdy_ns", "noise"], "deck") == {"rdy_ns": 1.296, "noise": -2.5e-3}


@pytest.mark.parametrize("text", ["rdy_ns = fast\n", "", "rdy_ns = 1\nrdy_ns = 2\n", "rdy_ns = nan\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.figures(text, ["rdy_ns"], "deck")


# DECKS

def test_deck_takes_the_netlist_for_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    text = blocks.deck_text("comparator_timing", tmp_path / "header.spice", netlist)
    assert text.splitlines()[0] == "* comparator timing"
    assert f".include {netlist}" in text
    assert "../ip/comparator.spice" not in text


def test_deck_keeps_levels_above_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    text = blocks.deck_text("dac_tau", tmp_path / "header.spice", netlist)
    assert str(blocks.ROOT / "ip" / "dac_half.spice") in text
    assert "ip/comparator.spice" not in text


def test_missing_deck_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("no_such_bench", tmp_path / "header.spice", netlist)


def test_unit_size_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    assert blocks.unit_size(netlist) == (1.8, 2.2)
    netlist.write_text(CDAC.replace("cap_cmim", "rppd"))
    with pytest.raises(blocks.BlockError):
        blocks.unit_size(netlist)


# DAC SETTLING

def write_step(path, tau, delay, step=0.05, edge=115e-9, ringing=False):
    time = np.arange(110e-9, 125e-9, 5e-12)
    code = np.where(time < edge, 0.0, 1.2)
    moving = np.clip(time - edge - delay, 0, None)
    swing = np.cos(3 * moving / tau) if ringing else 1.0
    top = 0.8 + step * (1 - np.exp(-moving / tau) * swing)
    path.write_text("time v(top) v(c8)\n" + "\n".join(f"{t:.6e} {v:.9e} {c:.3e}" for t, v, c in zip(time, top, code)))


@pytest.mark.parametrize("tau, delay", [(0.45e-9, 0.17e-9), (0.9e-9, 0.35e-9)])
def test_settling_known_answer(tmp_path, tau, delay):
    capture = tmp_path / "dac_tau.dat"
    write_step(capture, tau, delay)
    found = blocks.settling(capture)
    assert found["tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert found["driver_delay_ns"] == pytest.approx(delay * 1e9, abs=0.01)


def test_falling_step_gives_the_same_delay(tmp_path):
    capture = tmp_path / "dac_tau.dat"
    write_step(capture, 0.45e-9, 0.17e-9, step=-0.05)
    assert blocks.settling(capture)["driver_delay_ns"] == pytest.approx(0.17, abs=0.01)


def test_ringing_step_fails(tmp_path):
    capture = tmp_path / "dac_tau.dat"
    write_step(capture, 0.45e-9, 0.17e-9, ringing=True)
    with pytest.raises(blocks.BlockError):
        blocks.settling(capture)


def test_missing_capture_fails(tmp_path):
    with pytest.raises(Exception):
        blocks.settling(tmp_path / "dac_tau.dat")


# CORNER

def test_update_time_adds_ready_logic_and_driver():
    values = {"clock_delay_ns": 0.19, "ready_ns": 1.3, "driver_delay_ns": 0.17}
    expected = 0.19 + 1.3 + blocks.logic_delay_ns(1.2) + 0.17
    assert blocks.Corner(values, vdd=1.2, kelvin=300.15).update_ns == pytest.approx(expected)


def test_logic_delay_known_answer(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".param logic_delay = {vdd < 1.14 ? 0.55n : (vdd > 1.26 ? 0.23n : 0.35n)}\n")
    assert [blocks.logic_delay_ns(v, top) for v in (1.08, 1.2, 1.32)] == [0.55, 0.35, 0.23]


@pytest.mark.parametrize("text", ["", ".param logic_delay = 0.3n\n",
                                  ".param logic_delay = {vdd < 1.14 ? 0.55n : (vdd > 1.26 ? 0.23n : 0.35n)}\n" * 2])
def test_logic_delay_in_another_form_fails(tmp_path, text):
    top = tmp_path / "top.spice"
    top.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.logic_delay_ns(1.2, top)


def test_shortest_cycle_covers_ready_and_reset():
    assert shortest_cycle_ns({"ready_ns": 1.3, "rdy_fall_ns": 1.17}) == pytest.approx(2.67)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.environment()


# LADDER DECK

def test_ladder_deck_sets_the_trim(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    text = ladder.deck(tmp_path / "header.spice", netlist, 0b10)
    assert ".param trim1=1 trim0=0" in text
    assert "wrdata probe.txt v(xadc.topp) v(xadc.topn) v(xadc.clkc)" in text
    assert ".param trim1=0 trim0=1" not in text
    assert "../ip/una_sarcode.spice" not in text


def test_ladder_deck_without_a_trim_line_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CDAC)
    deck = tmp_path / "ladder.sp"
    deck.write_text(ladder.DECK.read_text().replace(".param trim1=", ".param trim_high="))
    monkeypatch.setattr(ladder, "DECK", deck)
    with pytest.raises(blocks.BlockError):
        ladder.deck(tmp_path / "header.spice", netlist, 0)


def test_residue_agreement_takes_the_last_decisions_and_the_worst_conversion():
    model = [np.array([40.0, -3.0, 1.5, -0.5, 0.25]), np.array([10.0, 2.0, -1.0, 0.5, -0.25])]
    # the first decision is far off and is not among the last four
    close = [np.array([0.0, -3.1, 1.5, -0.5, 0.25]), np.array([10.0, 2.0, -0.8, 0.5, -0.25])]
    assert ladder.residue_agreement(close, model, 5) == pytest.approx(0.2)
    assert ladder.residue_agreement(close[::-1], model[::-1], 5) == pytest.approx(0.2)
    # a sign swap is caught
    swapped = [-values for values in model]
    assert ladder.residue_agreement(swapped, model, 5) == pytest.approx(6.0)


def test_residue_agreement_needs_every_decision():
    model = [np.zeros(5)]
    with pytest.raises(measure.MeasureError):
        ladder.residue_agreement([np.zeros(4)], model, 5)


# THRESHOLD PROFILE

def write_points(folder, codes, shift_mv, steps=9):
    """Decisions of a binary search from -4 mV to 4 mV about a threshold that moves with the code."""
    lines = []
    for code in codes:
        threshold = 1e-3 * shift_mv * (code - 512) / 448
        low, high = -4e-3, 4e-3
        for _ in range(steps):
            vin = (low + high) / 2
            decided = vin > threshold
            lines.append(f"point code {code} vin {vin:.6e} high {int(decided)}")
            low, high = (low, vin) if decided else (vin, high)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_threshold_known_answer(tmp_path):
    write_points(tmp_path, blocks.THRESHOLD_CODES, 1.0)
    found = blocks.read_threshold(tmp_path)["threshold_v"]
    expected = [1e-3 * (code - 512) / 448 for code in blocks.THRESHOLD_CODES]
    assert np.allclose(found, expected, atol=2e-5)
    assert found[0] < found[-1]


def test_threshold_needs_every_code(tmp_path):
    write_points(tmp_path, blocks.THRESHOLD_CODES[:-1], 1.0)
    with pytest.raises(blocks.BlockError):
        blocks.read_threshold(tmp_path)


def test_threshold_needs_a_turn(tmp_path):
    write_points(tmp_path, blocks.THRESHOLD_CODES, 100.0)
    with pytest.raises(blocks.BlockError):
        blocks.read_threshold(tmp_path)


def test_threshold_needs_a_narrow_search(tmp_path):
    write_points(tmp_path, blocks.THRESHOLD_CODES, 1.0, steps=6)
    with pytest.raises(blocks.BlockError, match="wide"):
        blocks.read_threshold(tmp_path)
