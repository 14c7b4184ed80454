import shutil

import numpy as np
import pytest

from model import converter, mismatch
from model.sets import binary_set

UNIT = 5e-15
NOMINAL = converter.Array.nominal(UNIT)
BINARY = binary_set()
SET_B = (512, 256, 116, 62, 33, 17, 10, 5, 6, 3, 2, 1)


def scaled(array, bit, factor):
    """The array with bit group `bit` (9 is the MSB) scaled by factor."""
    bits = list(array.bits)
    bits[converter.BITS.index(bit)] *= factor
    return converter.Array(tuple(bits), array.termination)


def msb_width_lsb(delta):
    """Width of code 511 with one array's MSB heavy by delta and the other nominal (binary search).

    T(512) - T(511) = VREF ((1 + 512 delta) / (1024 + 512 delta) + 1 / 1024), in units of 2 VREF / 1024.
    """
    return ((1 + 512 * delta) * 1024 / (1024 + 512 * delta) + 1) / 2


# TRANSFER

def test_nominal_arrays_are_ideal_for_every_set():
    for p in (BINARY, SET_B):
        assert np.max(np.abs(converter.dnl(p, NOMINAL, NOMINAL))) < 1e-9


def test_codes_follow_the_ideal_transfer():
    codes = converter.convert([0.3, -0.3, 23.5 - 512, 511.9, -512.2, 255.2], SET_B, NOMINAL, NOMINAL)
    assert list(codes) == [512, 511, 23, 1023, 0, 767]


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_heavy_msb_gives_the_known_dnl_on_either_side(side):
    heavy = scaled(NOMINAL, 9, 1.002)
    arrays = (heavy, NOMINAL) if side == "positive" else (NOMINAL, heavy)
    result = converter.dnl(BINARY, *arrays)
    assert result[511 - 1] == pytest.approx(msb_width_lsb(0.002) - 1, abs=1e-9)
    assert result[511 - 1] == pytest.approx(0.511, abs=0.001)
    assert np.argmax(np.abs(result)) == 511 - 1


def test_light_msb_gives_negative_dnl():
    result = converter.dnl(BINARY, scaled(NOMINAL, 9, 0.998), NOMINAL)
    assert result[511 - 1] == pytest.approx(msb_width_lsb(-0.002) - 1, abs=1e-9)
    assert result[511 - 1] < -0.5


def binary_widths(positive, negative):
    """Code widths of the binary search from the bottom-plate levels, written out code by code."""
    def threshold(code):
        level_p = sum(c for bit, c in zip(converter.BITS, positive.bits) if code >> bit & 1) / positive.total
        level_n = (sum(c for bit, c in zip(converter.BITS, negative.bits) if not code >> bit & 1)
                   + negative.termination) / negative.total
        return (level_p - level_n) * 512
    return [threshold(code + 1) - threshold(code) for code in range(1, 1023)]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_largest_magnitude_in_both_orders(order):
    # A heavy bit 8 on one side and a light MSB on the other, swapped between the
    # two orders; the sets are listed in both orders too.
    first, second = scaled(NOMINAL, 8, 1.001), scaled(NOMINAL, 9, 0.997)
    arrays = (first, second) if order == 0 else (second, first)
    sets = {"binary": BINARY, "B": SET_B} if order == 0 else {"B": SET_B, "binary": BINARY}
    by_set, worst = mismatch.worst_dnl(sets, *arrays)
    expected = max(abs(width - 1) for width in binary_widths(*arrays))
    assert expected > 0.7
    assert by_set["binary"] == pytest.approx(expected, abs=1e-9)
    assert worst == pytest.approx(max(by_set.values()))
    assert worst >= by_set["binary"]


def test_missing_code_gives_minus_one():
    # A bit group at half weight leaves codes that no input reaches.
    result = converter.dnl(BINARY, scaled(NOMINAL, 3, 0.5), scaled(NOMINAL, 3, 0.5))
    assert result.min() == pytest.approx(-1)


def test_array_must_hold_every_group():
    with pytest.raises(converter.ArrayError):
        converter.Array(NOMINAL.bits[:-1], UNIT)
    with pytest.raises(converter.ArrayError):
        converter.Array(NOMINAL.bits[:-1] + (-UNIT,), UNIT)


# CAPACITANCE OUTPUT

def printed(capacitances):
    return "\n".join(f"c_{side}_{group} = {value:.6e}" for (side, group), value in capacitances.items()) + "\n"


def known():
    values = {}
    for index, side in enumerate(mismatch.SIDES):
        for group, weight in zip(mismatch.GROUPS, [2 ** bit for bit in converter.BITS] + [1]):
            values[(side, group)] = weight * UNIT * (1 + 0.01 * index)
    return values


def test_capacitances_read_back():
    values = known()
    assert mismatch.read_capacitances("noise before\n" + printed(values)) == pytest.approx(values)


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative", "twice"])
def test_damaged_output_fails(damage):
    text = printed(known())
    if damage == "missing":
        text = text.replace("c_n_b4", "c_n_x4")
    elif damage == "garbled":
        text = text.replace("c_p_b7 = 6", "c_p_b7 = 6x")
    elif damage == "negative":
        text = text.replace("c_p_bt = ", "c_p_bt = -")
    else:
        text += "c_p_b0 = 5.0e-15\n"
    with pytest.raises(mismatch.BenchError):
        mismatch.read_capacitances(text)


# SIMULATION

def write_cdac(path, weights):
    lines = [".subckt cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT"]
    for pin, weight in zip(["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BT"], weights):
        lines.append(f"c{pin} TOP {pin} {weight * UNIT:.6e}")
    lines.append(".ends cdac")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_simulated_capacitances_known_answer(tmp_path):
    # Distinct weights, so that a swapped group or a factor of 2 shows.
    weights = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 3]
    write_cdac(tmp_path / "cells.spice", weights)
    (tmp_path / "header.spice").write_text("* no models needed\n")
    found = mismatch.simulate(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")
    for side in mismatch.SIDES:
        for group, weight in zip(mismatch.GROUPS, weights):
            assert found[(side, group)] == pytest.approx(weight * UNIT, rel=1e-6)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text("*\n")
    with pytest.raises(mismatch.BenchError):
        mismatch.simulate(tmp_path / "run", tmp_path / "header.spice", tmp_path / "none.spice")


def test_netlist_without_cdac_fails(tmp_path):
    (tmp_path / "header.spice").write_text("*\n")
    (tmp_path / "cells.spice").write_text(".subckt other A B\nr1 A B 1k\n.ends other\n")
    with pytest.raises(mismatch.BenchError):
        mismatch.simulate(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_command_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/none")
    assert mismatch.main([]) == 1
