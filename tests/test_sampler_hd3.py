import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "sampler_hd3.py"
spec = importlib.util.spec_from_file_location("sampler_hd3", TOOL)
sampler_hd3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler_hd3)

FREQUENCY = 2.1875e6


def capture(hd3_dbc=-70.0, amplitude=0.944, stop=870e-9, dt=20e-12, offset=0.003):
    time = np.arange(0.0, stop, dt)
    phase = 2 * np.pi * FREQUENCY * time
    held = offset + amplitude * np.sin(phase + 0.3) + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1)
    source = amplitude * np.sin(phase + 0.3)
    return time, held, source


def write(path, time, *columns):
    with open(path, "w") as handle:
        handle.write(" time held_diff input_diff\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def run(args, capsys):
    code = sampler_hd3.main(args)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


def test_known_third_harmonic(tmp_path, capsys):
    path = write(tmp_path / "sampler_hd3.dat", *capture(-70.0))
    code, figures = run([path], capsys)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert figures["held_amplitude_v"] == pytest.approx(0.944, rel=0.01)
    assert figures["input_hd3_dbc"] < -150


def test_doubled_harmonic_reads_six_db_higher(tmp_path, capsys):
    path = write(tmp_path / "sampler_hd3.dat", *capture(-70.0 + 20 * math.log10(2)))
    code, figures = run([path], capsys)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-63.98, abs=0.5)


def test_doubled_fundamental_is_seen(tmp_path, capsys):
    time, held, source = capture(-70.0, amplitude=1.888)
    code, figures = run([write(tmp_path / "sampler_hd3.dat", time, held, source)], capsys)
    assert code == 0
    assert figures["held_amplitude_v"] == pytest.approx(1.888, rel=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.5)


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    write(tmp_path / "sampler_hd3.dat", *capture(-75.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures = run([], capsys)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-75.0, abs=0.5)


def test_capture_too_short_fails(tmp_path, capsys):
    path = write(tmp_path / "sampler_hd3.dat", *capture(-70.0, stop=800e-9))
    code, figures = run([path], capsys)
    assert code != 0
    assert "hd3_dbc" not in figures


def test_too_few_phases_fail(tmp_path, capsys):
    path = write(tmp_path / "sampler_hd3.dat", *capture(-70.0))
    code, figures = run([path, "--phases", "6"], capsys)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["garbled", "empty", "unordered", "header", "missing"])
def test_damaged_capture_fails(tmp_path, capsys, damage):
    path = tmp_path / "sampler_hd3.dat"
    write(path, *capture(-70.0))
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "empty":
        lines = []
    elif damage == "unordered":
        lines[700], lines[701] = lines[701], lines[700]
    elif damage == "header":
        lines[0] = "v(x) held"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(lines) + "\n")
    code, figures = run([str(path)], capsys)
    assert code != 0
    assert figures == {}


def test_no_capture_and_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures = run([], capsys)
    assert code != 0
    assert figures == {}
