import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import comparator as generator  # noqa: E402

LATCH = """* test latch
.subckt comparator INP INN CLKC DEC RDY VDD VSS
xin1 DP INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=8  $ one side
xin2 DN INN TAIL VSS sg13_lv_nmos
+ w=8u l=0.5u ng=8
xtail TAIL CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcp1 OUTP OUTN DP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp2 OUTN OUTP DN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbuf DEC OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xsub RDY OUTN VDD VSS inverter
.ends comparator
.subckt inverter Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xn Y A MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs MID A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends inverter
"""


@pytest.fixture
def devices(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(LATCH)
    return generator.flatten(generator.read_subcircuits(path), "comparator")


def test_flatten_reads_continuations_copies_and_subcircuits(devices):
    names = [d.name for d in devices]
    assert names.count("xbuf_0") == 1 and names.count("xbuf_1") == 1
    second = next(d for d in devices if d.name == "xin2")
    assert (second.w, second.l, second.ng) == (8.0, 0.5, 8)
    inner = next(d for d in devices if d.name == "xsub_xn")
    assert inner.nets == {"d": "RDY", "g": "OUTN", "s": "xsub_MID", "b": "VSS"}


def test_mirror_pairs_follow_the_inputs(devices):
    pairs, sigma = generator.mirror_pairs(devices)
    names = {(a.name, b.name) for a, b in pairs}
    assert ("xcp1", "xcp2") in names
    assert ("xin1", "xin2") in names
    assert ("xtail", "xtail") in names
    assert sigma["DP"] == "DN" and sigma["OUTN"] == "OUTP"


def test_single_input_device_splits_into_four_units(devices):
    units = generator.input_units(devices)
    assert len(units) == 8
    assert all(u.ng == 2 and u.w == pytest.approx(2.0) for u in units)
    assert sorted({u.nets["g"] for u in units}) == ["INN", "INP"]


def test_four_units_a_side_stand_in_two_rows(devices):
    upper, lower = generator.centroid_group(generator.input_units(devices), "VSS")
    assert [u.nets["g"] for u, _ in upper] == ["VSS", "INP", "INN", "INN", "INP", "VSS"]
    assert [u.nets["g"] for u, _ in lower] == ["VSS", "INN", "INP", "INP", "INN", "VSS"]
    assert [mirror for _, mirror in upper] == [False] * 3 + [True] * 3


def test_two_units_a_side_stand_in_one_abba_row(devices):
    units = [u for u in generator.input_units(devices)][:2] + [u for u in generator.input_units(devices)][4:6]
    row, = generator.centroid_group(units, "VSS")
    assert [u.nets["g"] for u, _ in row] == ["VSS", "INP", "INN", "INN", "INP", "VSS"]


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt comparator A B\nxr A B rppd w=1u l=2u\n.ends comparator\n")
    with pytest.raises(generator.LayoutError):
        generator.flatten(generator.read_subcircuits(path), "comparator")


def test_resistor_is_read_and_a_bent_one_refused(tmp_path):
    path = tmp_path / "resistor.spice"
    path.write_text(".subckt comparator A B VSS\nxr A B VSS rppd w=0.5u l=6u\n.ends comparator\n")
    resistor, = generator.flatten(generator.read_subcircuits(path), "comparator")
    assert resistor.nets == {"p": "A", "m": "B", "b": "VSS"}
    assert (resistor.w, resistor.l) == pytest.approx((0.5, 6.0))
    path.write_text(".subckt comparator A B VSS\nxr A B VSS rppd w=0.5u l=6u b=1\n.ends comparator\n")
    with pytest.raises(generator.LayoutError):
        generator.flatten(generator.read_subcircuits(path), "comparator")
