import math

import pytest

import noise_integrate as noise


def test_known_answer_preamp_only():
    # 1e-15 V2/Hz over a 0.5 ns window: 1e-15 / 1e-9 = 1e-6 V2, so 1 mV rms.
    total, preamp, latch = noise.integrate(1e-15, 0.0, 0.5e-9, 0.1e-9, 5.0)
    assert total == pytest.approx(1e-3, rel=1e-9)
    assert latch == 0


def test_latch_divided_by_gain_squared():
    _, _, latch = noise.integrate(0.0, 4e-15, 1e-9, 0.2e-9, 4.0)
    assert latch == pytest.approx(math.sqrt(4e-15 / 0.4e-9) / 4, rel=1e-9)


def test_window_doubling_lowers_noise_by_root_two():
    short, _, _ = noise.integrate(2e-15, 0.0, 0.5e-9, 0.1e-9, 3.0)
    long, _, _ = noise.integrate(2e-15, 0.0, 1.0e-9, 0.1e-9, 3.0)
    assert short / long == pytest.approx(math.sqrt(2), rel=1e-9)


def test_contributions_add_in_power():
    total, preamp, latch = noise.integrate(1e-15, 1e-14, 0.5e-9, 0.5e-9, 2.0)
    assert total == pytest.approx(math.hypot(preamp, latch), rel=1e-12)
    assert preamp != latch


@pytest.mark.parametrize("arguments", [(-1e-15, 0, 1e-9, 1e-9, 2), (1e-15, 0, 0, 1e-9, 2), (1e-15, 0, 1e-9, 1e-9, 1.0),
                                       (0, 0, 1e-9, 1e-9, 2), (float("nan"), 0, 1e-9, 1e-9, 2)])
def test_bad_inputs_fail(arguments):
    with pytest.raises(noise.NoiseError):
        noise.integrate(*arguments)


LOG = """Doing analysis at TEMP = 105
preamp_density_v2hz = 1.000000e-15
latch_density_v2hz = 0.000000e+00
integration_window_s = 5.000000e-10
regeneration_window_s = 1.000000e-10
preamp_gain = 5.000000e+00
"""


def test_log_to_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert noise.main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "noise_uv = 1000" in out
    assert "estimate from .noise" in out


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("preamp_gain = 5.000000e+00\n", ""))
    assert noise.main([str(log)]) == 1


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("5.000000e-10", "5.0x0e-10"))
    assert noise.main([str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert noise.main([str(tmp_path / "none.log")]) == 1
