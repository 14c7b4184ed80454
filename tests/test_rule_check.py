import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_cases.write_all(tmp_path_factory.mktemp("rule_cases"))


def check(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rule_check.py"), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(found["tie_distance_max_um"]), int(found["spacing_violations"])


# LU.b
@pytest.mark.parametrize("side", ["right", "left"])
def test_tie_at_19_um_passes(cases, side):
    distance, violations = figures(check(cases / f"lu_pass_{side}.gds"))
    assert distance == pytest.approx(19.0, abs=0.01)
    assert violations == 0


@pytest.mark.parametrize("side", ["right", "left"])
def test_tie_at_21_um_fails(cases, side):
    distance, _ = figures(check(cases / f"lu_fail_{side}.gds"))
    assert distance == pytest.approx(21.0, abs=0.01)
    assert distance > 20


def test_tie_distance_is_euclidean(cases):
    distance, _ = figures(check(cases / "lu_diagonal.gds"))
    assert distance == pytest.approx(14 * math.sqrt(2), abs=0.01)


# WIDE METAL
@pytest.mark.parametrize("name, count", [("metal1_pass", 0), ("metal1_fail", 1), ("metaln_pass", 0),
                                         ("metaln_fail", 4), ("metaln_long_pass", 0),
                                         ("metaln_long_fail", 4), ("topmetal2_pass", 0),
                                         ("topmetal2_fail", 1)])
def test_spacing_counts(cases, name, count):
    distance, violations = figures(check(cases / f"{name}.gds"))
    assert violations == count
    assert distance == pytest.approx(2.0, abs=0.01)


def test_violations_name_rule_and_place(cases):
    result = check(cases / "metaln_long_fail.gds")
    rules = re.findall(r"^violation (\S+): space 0\.580 um", result.stdout, re.M)
    assert sorted(rules) == ["M2.f", "M3.f", "M4.f", "M5.f"]


# BAD INPUTS
def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "tie_distance_max_um" not in result.stdout


def test_garbled_file_fails(cases):
    result = check(cases / "garbled.gds")
    assert result.returncode != 0
    assert "spacing_violations" not in result.stdout


def test_missing_kit_fails(cases, tmp_path):
    result = check(cases / "metal1_pass.gds", "--kit", str(tmp_path / "nokit"))
    assert result.returncode != 0


def test_layout_without_n_active_fails(tmp_path):
    cell = rule_cases.gdstk.Cell("top")
    rule_cases.box(cell, "metal1", 0.0, 0.0, 1.0, 1.0)
    rule_cases.write(tmp_path, "metal_only", cell)
    assert check(tmp_path / "metal_only.gds").returncode != 0
