import math

import numpy as np
import pytest

import adc_measure as measure
import trim_capture as capture

VDD = 1.08
LSB_V = 2 * 1.0 / 1024
STEP_LSB = 255
ATTENUATION = 0.92
CLOCK_LAG_NS = 0.2
GRID_NS = 0.01


# SYNTHETIC RUN

def first_order(x, tau, delay):
    """Share of the step still to go, x ns after decision 1."""
    return np.where(x < delay, 1.0, np.exp(-np.clip(x - delay, 0, None) / tau))


def ringing(x, tau, delay, depth):
    """An overshoot of up to `depth` LSB that dies away with 4 ns."""
    after = np.clip(x - delay, 0, None)
    return depth * (1 - np.exp(-after / tau)) * np.exp(-after / 4.0)


def edge(t, moment, share=0.5):
    """A 0 to VDD edge of 40 ps that passes share x VDD at `moment`, all in ns."""
    return VDD * np.clip((t - moment) / 0.04 + share, 0, 1)


def run(taus=(0.3, 0.3), delay=1.8, depths=(0.0, 0.0), attenuation=ATTENUATION, codes=capture.CODE_CENTRES,
        lag_ns=CLOCK_LAG_NS, stretch_ns=capture.STRETCHED_NS, stop_ns=None):
    """Top plates, comparator clock and code lines of both frames, in the columns of the capture deck."""
    stop_ns = stop_ns or capture.STOP_NS
    t = np.arange(0, stop_ns, GRID_NS)
    clock = np.zeros_like(t)
    difference = np.zeros_like(t)
    lines = {bit: np.zeros_like(t) for bit in (9, 8, 7)}
    lines[9] += VDD
    for frame, (code, tau, depth) in enumerate(zip(codes, taus, depths)):
        start = capture.frame_start_ns(frame)
        stop = start + capture.FRAME_NS
        inside = (t >= start) & (t < stop)
        first = capture.decision_edge_ns(frame) + lag_ns
        moments = first + np.concatenate(([0.0], stretch_ns + capture.CYCLE_NS * np.arange(capture.STEPS - 1)))
        for moment in moments:
            # a decision is taken where the comparator clock passes a tenth of VDD
            clock += inside * (edge(t, moment, 0.1) - edge(t, moment + 2.5))
        high = code >= 512
        level = 512 + STEP_LSB if high else 512 - STEP_LSB
        start_v = (code + 0.5 - 512) * attenuation * LSB_V
        end_v = (code + 0.5 - level) * attenuation * LSB_V
        x = t - first
        left = first_order(x, tau, delay) - ringing(x, tau, delay, depth) / STEP_LSB
        difference += inside * np.where(x < 0, start_v, end_v + (start_v - end_v) * left)
        later = inside & (t > first)
        if high:
            lines[7] += later * edge(t, first + delay)
        else:
            lines[8] += later * edge(t, first + delay)
            lines[9] -= later * edge(t, first + delay)
    return {"time": t * 1e-9, "v(xadc.topp)": 0.6 - difference / 2, "v(xadc.topn)": 0.6 + difference / 2,
            "v(xadc.clkc)": clock, "v(xadc.codep9)": lines[9], "v(xadc.codep8)": lines[8], "v(xadc.codep7)": lines[7]}


def analyse(waves):
    return capture.analyse(waves, VDD, LSB_V, STEP_LSB)


def written(tmp_path, waves, name="adc.txt"):
    names = list(waves)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([waves[n] for n in names]), header=" ".join(names), comments="", fmt="%.9e")
    return path


# KNOWN ANSWERS

def test_first_order_pair_gives_its_tau(tmp_path):
    waves = measure.read_waveforms(written(tmp_path, run()))
    result = analyse(waves)
    assert result.flags == {}
    tau, update = result.procedure
    assert tau == pytest.approx(0.3, rel=0.03)
    assert update == pytest.approx(1.8, abs=0.02)
    assert result.rising["tau"] * 1e9 == pytest.approx(0.3, rel=0.03)
    assert result.fit.tau_ns == pytest.approx(0.3, rel=0.03)


def test_residues_have_the_step_scale():
    # a factor of 2 in the normalisation moves every residue by 2 and the update time by tau ln 2
    result = analyse(run())
    for cycle, high, low, mean in result.captures:
        expected = STEP_LSB * math.exp(-(cycle - 1.8) / 0.3)
        assert high == pytest.approx(expected, rel=0.02, abs=0.01)
        assert low == pytest.approx(expected, rel=0.02, abs=0.01)
        assert mean == pytest.approx(0.5 * (high + low))


def test_turns_are_told_apart():
    result = analyse(run(taus=(0.3, 0.4)))
    assert [turn.high for turn in result.turns] == [True, False]
    cycle, high, low, _ = result.captures[-1]
    assert high == pytest.approx(STEP_LSB * math.exp(-(cycle - 1.8) / 0.3), rel=0.02)
    assert low == pytest.approx(STEP_LSB * math.exp(-(cycle - 1.8) / 0.4), rel=0.02)
    assert result.rising["tau"] * 1e9 == pytest.approx(0.3, rel=0.03)


def test_swapped_turns_fail():
    with pytest.raises(measure.MeasureError, match="decision 1"):
        analyse(run(codes=capture.CODE_CENTRES[::-1]))


def test_settled_top_plate_gives_no_line():
    # with 1 ns of delay every residue from 2.6 ns up lies near 1 LSB or below
    result = analyse(run(delay=1.0))
    assert result.procedure is None
    assert result.fit.tau_ns is None


# RINGING

@pytest.mark.parametrize("depths", [(0.0, 10.0), (10.0, 0.0)])
def test_overshoot_of_either_turn_is_flagged(depths):
    result = analyse(run(depths=depths))
    assert len(result.flags) >= 1
    assert "overshoot" in result.flags
    assert result.fit.ringing and result.fit.tau_ns is None
    assert min(mean for _, _, _, mean in result.captures) < -capture.trim.OVERSHOOT_LSB


def test_flags_are_counted_and_no_set_written(capsys):
    capture.report(analyse(run(depths=(0.0, 10.0))), capture.build_sets())
    printed = capsys.readouterr().out
    count = int(next(line for line in printed.splitlines() if line.startswith("ringing_flags = ")).split("=")[1])
    assert count >= 1
    assert "written_steps" not in printed


def test_clean_pair_writes_a_set(capsys):
    capture.report(analyse(run()), capture.build_sets())
    printed = capsys.readouterr().out
    assert "ringing_flags = 0" in printed
    assert "written_steps = " in printed
    assert "tau_error_pct = " in printed


# BAD INPUT

def test_missing_column_fails():
    waves = run()
    del waves["v(xadc.topn)"]
    with pytest.raises(measure.MeasureError, match="topn"):
        analyse(waves)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "adc.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)


def test_capture_ending_before_decision_2_fails():
    stop = capture.decision_edge_ns(1) + 10.0
    with pytest.raises(measure.MeasureError, match="comparator clock edges"):
        analyse(run(stop_ns=stop))


def test_halved_step_fails():
    with pytest.raises(measure.MeasureError, match="top-plate step"):
        analyse(run(attenuation=ATTENUATION / 2))


def test_late_decision_1_fails():
    with pytest.raises(measure.MeasureError, match="decision 1's comparator clock"):
        analyse(run(lag_ns=1.5))


def test_short_stretch_fails():
    with pytest.raises(measure.MeasureError, match="lasts 15.000 ns, planned 20 ns"):
        analyse(run(stretch_ns=15.0))


# DECK

def test_clock_plan_stretches_decision_2_only():
    cycles = capture.clock_cycles()
    stretched = [start for start, length in cycles if length != capture.CYCLE_NS]
    assert stretched == [190.0, 405.0]
    assert sum(length for start, length in cycles if start < capture.frame_start_ns(1)) == pytest.approx(270.0)


def test_board_without_the_pulse_clock_fails(monkeypatch, tmp_path):
    board = tmp_path / "adc_board.inc"
    board.write_text(capture.BOARD.read_text().replace("vclk clk_src 0 pulse", "vclk clk_src 0 sin"))
    monkeypatch.setattr(capture, "BOARD", board)
    with pytest.raises(measure.MeasureError, match="vclk"):
        capture.board()
