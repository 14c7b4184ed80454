import importlib.util
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "tau_fit.py"
spec = importlib.util.spec_from_file_location("tau_fit", TOOL)
tau_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tau_fit)

EDGE = 115e-9


def capture(tau, ringing=0.0, step=0.24, start=0.8, stop=125e-9, dt=20e-12):
    """Code edge at EDGE, then a first-order settling that starts 0.1 ns later with a short kick."""
    time = np.arange(0.0, stop, dt)
    code = np.where(time < EDGE, 0.0, 1.2)
    since = np.clip(time - EDGE - 0.1e-9, 0.0, None)
    top = start + step * (1 - np.exp(-since / tau))
    if ringing:
        top += ringing * step * np.exp(-since / (3 * tau)) * np.sin(2 * np.pi * since / 2e-9)
    # feedthrough kick on the edge itself, which the window must leave out
    top -= 0.003 * np.exp(-np.clip(time - EDGE, 0.0, None) / 50e-12) * (time >= EDGE)
    return time, top, code


def write(path, time, top, code):
    with open(path, "w") as handle:
        handle.write(" time            v(top)          v(c8)\n")
        for row in zip(time, top, code):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return str(path)


def run(path, capsys):
    code = tau_fit.main([path])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def test_known_tau_is_fitted_within_two_percent(tmp_path, capsys):
    path = write(tmp_path / "dac_tau.dat", *capture(1.1e-9))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["tau_fit_ns"] == pytest.approx(1.1, rel=0.02)


def test_doubled_tau_is_not_reported_as_the_original(tmp_path, capsys):
    path = write(tmp_path / "dac_tau.dat", *capture(2.2e-9, stop=140e-9))
    tool_code = tau_fit.main([path, "--span-ns", "15"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert tool_code == 0
    tau = float(figures["tau_fit_ns"])
    assert tau == pytest.approx(2.2, rel=0.02)
    assert abs(tau - 1.1) / 1.1 > 0.5


def test_falling_step_gives_the_same_tau(tmp_path, capsys):
    path = write(tmp_path / "dac_tau.dat", *capture(0.7e-9, step=-0.24))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["tau_fit_ns"] == pytest.approx(0.7, rel=0.02)


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    write(tmp_path / "dac_tau.dat", *capture(1.1e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tau_fit.main([]) == 0
    assert "tau_fit_ns = 1.1" in capsys.readouterr().out


def test_ringing_is_flagged_not_fitted(tmp_path, capsys):
    path = write(tmp_path / "dac_tau.dat", *capture(0.8e-9, ringing=0.3))
    code, figures, error = run(path, capsys)
    assert code != 0
    assert "tau_fit_ns" not in figures
    assert "ringing" in error


def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run(str(tmp_path / "absent.dat"), capsys)
    assert code != 0 and not figures


def test_missing_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tau_fit.main([]) != 0


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "dac_tau.dat"
    path.write_text("")
    code, figures, _ = run(str(path), capsys)
    assert code != 0 and "tau_fit_ns" not in figures


def test_truncated_capture_fails(tmp_path, capsys):
    time, top, code_column = capture(1.1e-9)
    keep = time < EDGE + 2e-9
    path = write(tmp_path / "dac_tau.dat", time[keep], top[keep], code_column[keep])
    code, figures, _ = run(path, capsys)
    assert code != 0 and "tau_fit_ns" not in figures


def test_line_cut_short_fails(tmp_path, capsys):
    path = Path(write(tmp_path / "dac_tau.dat", *capture(1.1e-9)))
    text = path.read_text()
    path.write_text(text[: len(text) - 20])
    code, figures, _ = run(str(path), capsys)
    assert code != 0 and "tau_fit_ns" not in figures


def test_shuffled_capture_fails(tmp_path, capsys):
    time, top, code_column = capture(1.1e-9)
    order = np.random.default_rng(7).permutation(len(time))
    path = write(tmp_path / "dac_tau.dat", time[order], top[order], code_column[order])
    code, figures, _ = run(path, capsys)
    assert code != 0 and "tau_fit_ns" not in figures


def test_garbled_value_fails(tmp_path, capsys):
    path = Path(write(tmp_path / "dac_tau.dat", *capture(1.1e-9)))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(str(path), capsys)
    assert code != 0 and "tau_fit_ns" not in figures
