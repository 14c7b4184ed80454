import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import sets

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def derived():
    return sets.build_sets()


# PAPER EXAMPLES

def test_redundancy_matches_the_paper_example():
    # 5-bit, 6-step example with p = 16, 7, 4, 2, 1, 1 and q = 2, 1, 1, 1, 0, 0
    p = (16, 7, 4, 2, 1, 1)
    assert sets.redundancy(p) == [2, 1, 1, 1, 0, 0]


def convert(p, level, wrong_step=None):
    s = []
    vref = p[0]
    for k in range(1, len(p) + 1):
        decision = 1 if level > vref else -1
        s.append(-decision if k == wrong_step else decision)
        vref += s[-1] * sets.p_of(p, k + 1)
    return s


def test_wrong_second_decision_is_corrected():
    # input 23.5 in the 5-bit, 6-step example of the redundancy paper
    p = (16, 7, 4, 2, 1, 1)
    good = convert(p, 23.5)
    wrong = convert(p, 23.5, wrong_step=2)
    assert sets.reference_levels(p, good)[1] == 23
    assert wrong[1] != good[1]
    assert sets.output_code(p, good) == 23
    assert sets.output_code(p, wrong) == 23


def test_binary_set_cannot_correct_it():
    p = (16, 8, 4, 2, 1)
    assert sets.output_code(p, convert(p, 23.5)) == 23
    assert sets.output_code(p, convert(p, 23.5, wrong_step=2)) != 23


def test_settling_error_follows_first_order_settling():
    p = (512, 256)
    x = math.exp(-3.0 / 1.0)
    e = sets.settling_error(p, 1.0)
    assert e[0] == pytest.approx(512 * math.exp(-10.0))
    assert e[1] == pytest.approx((e[0] + 256) * x)


def test_noise_sigma_takes_the_worst_corner_of_a_set():
    worst = max(sets.COMPARATOR_NOISE_V[c] / sets.TOP_PLATE_ATTENUATION[c] for c in ("slow", "slow_hot"))
    assert sets.noise_sigma(("slow", "slow_hot")) == pytest.approx(worst / (2.0 / 1024), rel=1e-12)
    assert sets.noise_sigma(("slow_hot", "slow")) == sets.noise_sigma(("slow", "slow_hot"))
    assert 0.1 < sets.noise_sigma(("tt",)) < 0.2


def sigma_of(name):
    return sets.noise_sigma(next(spec for spec in sets.SPECS if spec.name == name).corners)


# DERIVED SETS

def test_every_set_meets_the_sum_rule(derived):
    for spec in sets.SPECS:
        p = derived[spec.name]
        assert len(p) == spec.steps
        assert p[0] == 512 and sum(p) == 1023
        assert sets.sum_rule_violations(p) == []


def test_every_set_meets_its_derivation_rule(derived, capsys):
    for spec in sets.SPECS:
        p = derived[spec.name]
        sigma = sets.noise_sigma(spec.corners) if spec.corners else 0.0
        assert sets.derivation_violations(p, spec.tau_ns, sigma) == []
        print(sets.describe(spec, p))
        if spec.tau_ns is not None:
            assert sets.smallest_margin(p, spec.tau_ns, sigma) > 0
    assert "smallest margin" in capsys.readouterr().out


def test_binary_set_is_plain_binary(derived):
    assert derived["binary"] == (512, 256, 128, 64, 32, 16, 8, 4, 2, 1)


def test_set_c_exists_at_its_specified_tau(derived):
    # the q = 0 steps carry x / (1 - x) LSB, 0.13 LSB at 1.4 ns, within the 0.25 LSB allowed
    c = next(spec for spec in sets.SPECS if spec.name == "C")
    assert c.tau_ns == 1.4 and c.steps == 13
    assert derived["C"] is not None


def test_no_set_exists_beyond_the_unit_step_limit():
    # x / (1 - x) passes 0.25 LSB for tau above 3 ns / ln 5 = 1.86 ns
    assert sets.derive(13, 1.9, sigma_of("C")) is None


def test_search_takes_the_largest_smallest_margin(derived):
    a = derived["A"]
    sigma = sigma_of("A")
    best = sets.smallest_margin(a, 0.8, sigma)
    # moving one LSB between two early steps can only lose margin
    for i, j in ((1, 2), (2, 1), (2, 3), (3, 2)):
        other = list(a)
        other[i] -= 1
        other[j] += 1
        if not sets.sum_rule_violations(tuple(other)) and not sets.derivation_violations(tuple(other), 0.8, sigma):
            assert sets.smallest_margin(tuple(other), 0.8, sigma) <= best


# REFUSED SETS

@pytest.mark.parametrize("p", [
    (512, 256, 128, 64, 32, 16, 8, 4, 2),        # sum 1022
    (512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1),  # sum 1024
    (511, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1),  # p(1) is not 512
    (512, 128, 256, 64, 32, 16, 8, 4, 2, 1),     # q(1) < 0
    (512, 256, 128, 64, 32, 16, 8, 4, 2, 0, 1),  # zero step
])
def test_sum_rule_refuses(p):
    assert sets.sum_rule_violations(p)


def test_derivation_rule_refuses_an_early_shortfall():
    # binary at 0.8 ns: q(1) = 0 with e(2) of 6 LSB
    faults = sets.derivation_violations(sets.binary_set(), 0.8, sigma_of("A"))
    assert any(f.startswith("step 2:") for f in faults)


def test_derivation_rule_refuses_a_late_shortfall(derived):
    # set A at 1.4 ns: its q = 0 steps carry more than 0.25 LSB
    faults = sets.derivation_violations(derived["A"], 1.4, sigma_of("A"))
    assert any("q = 0" in f for f in faults)
    assert not sets.derivation_violations(derived["A"], 0.8, sigma_of("A"))


# PACKAGE

def test_package_matches_the_generator(derived):
    committed = (ROOT / "rtl" / "sar_sets_pkg.sv").read_text()
    assert committed == sets.package_text(derived)
    assert committed.startswith("// Generated by model/sets.py")


def test_check_fails_on_a_stale_package(tmp_path):
    stale = tmp_path / "sar_sets_pkg.sv"
    stale.write_text((ROOT / "rtl" / "sar_sets_pkg.sv").read_text().replace("10'd255", "10'd254", 1))
    result = subprocess.run([sys.executable, "-m", "model.sets", "--check", "--package", str(stale)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "differs" in result.stdout


def test_check_fails_on_a_missing_package(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.sets", "--check",
                             "--package", str(tmp_path / "none.sv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
