"""Step sets of the redundant search and the SystemVerilog package made from them.

Equation numbers refer to "An SAR ADC Algorithm with Redundancy and Digital
Error Correction" (sections V to VIII) and to "SAR ADC That is Configurable to
Optimize Yield" (sections III and IV).
"""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE_PATH = ROOT / "rtl" / "sar_sets_pkg.sv"

# CONVERTER
N = 10
OVER_RANGE = 0
VREFP = 1.0
LSB_V = 2 * VREFP / 2**N  # 1.953 mV, full scale 2 V differential

# NOISE
# Comparator input noise (comparator_noise, estimate from .noise) and the
# top-plate attenuation (dac_tau) at each corner, from signoff sim of both
# benches with the extracted comparator. A set takes the largest sigma of the
# corners where it is used.
COMPARATOR_NOISE_V = {"tt": 219.6e-6, "slow": 209.7e-6, "slow_hot": 238.1e-6, "fast": 244.2e-6}
TOP_PLATE_ATTENUATION = {"tt": 0.9145, "slow": 0.9198, "slow_hot": 0.9197, "fast": 0.9082}
NOISE_SIGMAS = 3

# SETTLING
FIRST_SETTLING_NS = 10.0
STEP_SETTLING_NS = 3.0
ENFORCED_ERROR = 0.5  # LSB, the margin applies above this carried error
UNCORRECTED_ERROR = 0.25  # LSB, largest e(k) allowed where q(k) = 0

SEARCH_ITERATIONS = 40


@dataclass(frozen=True)
class SetSpec:
    name: str
    trim: int
    steps: int
    tau_ns: float | None  # None for the plain binary search
    corners: tuple  # where a die that gets this set lies


# A step with q(k) = 0 shifts the transitions near its level by up to its
# carried error, so 0.25 LSB leaves the other quarter of the 0.5 LSB DNL limit
# to capacitor mismatch. The unit steps carry x / (1 - x) LSB with
# x = exp(-3 ns / tau), 0.13 LSB at 1.4 ns.
SPECS = (
    SetSpec("C", 0b00, 13, 1.4, ("slow", "slow_hot")),
    SetSpec("B", 0b01, 12, 1.1, ("tt",)),
    SetSpec("A", 0b10, 11, 0.8, ("fast",)),
    SetSpec("binary", 0b11, 10, None, ()),
)


def noise_sigma(corners):
    """Comparator noise referred to the input through the top-plate attenuation, in LSB, worst corner."""
    return max(COMPARATOR_NOISE_V[c] / TOP_PLATE_ATTENUATION[c] / LSB_V for c in corners)


# EQUATIONS

def p_of(p, i):
    """p(i) for 1 <= i <= M, and p(M+1) = 0 as the logic stores it."""
    return p[i - 1] if 1 <= i <= len(p) else 0


def redundancy(p):
    """q(1)..q(M) from eq. (5). The last decision has no later step, so q(M) = 0."""
    M = len(p)
    q = [-p_of(p, k + 1) + 1 + sum(p_of(p, i) for i in range(k + 2, M + 1))
         for k in range(1, M)]
    return q + [0]


def reference_levels(p, s):
    """Vref(k) = p(1) + sum over i = 2..k of s(i-1) p(i), eq. (1) of the yield paper with p(1) = 2^(N-1)."""
    levels = [p_of(p, 1)]
    for k in range(2, len(p) + 1):
        levels.append(levels[-1] + s[k - 2] * p_of(p, k))
    return levels


def output_code(p, s):
    """Dout = Vref(M) + (s(M) - 1) / 2, eq. (2) of the yield paper."""
    return reference_levels(p, s)[-1] + (s[-1] - 1) // 2


def settling_error(p, tau_ns):
    """Worst carried settling error e(k) in LSB under first-order settling.

    From eq. (3), Vact(k) - Vref(k) = (Vact(k-1) - Vref(k-1) - s(k-1) p(k)) x with
    x = exp(-Tstep / tau), which is largest when every move goes the same way.
    The first level settles for 10 ns from the sampled input, at most p(1) away.
    """
    x_first = math.exp(-FIRST_SETTLING_NS / tau_ns)
    x = math.exp(-STEP_SETTLING_NS / tau_ns)
    e = [p_of(p, 1) * x_first]
    for k in range(2, len(p) + 1):
        e.append((e[-1] + p_of(p, k)) * x)
    return e


def margins(p, tau_ns, sigma):
    """q(k) - e(k) - 3 sigma for every step, None where e(k) is 0.5 LSB or less."""
    q = redundancy(p)
    e = settling_error(p, tau_ns)
    return [qk - ek - NOISE_SIGMAS * sigma if ek > ENFORCED_ERROR else None
            for qk, ek in zip(q, e)]


def smallest_margin(p, tau_ns, sigma):
    enforced = [m for m in margins(p, tau_ns, sigma) if m is not None]
    return min(enforced) if enforced else math.inf


# RULES

def sum_rule_violations(p):
    faults = []
    if not p:
        return ["empty set"]
    if any(not isinstance(v, int) or v < 1 for v in p):
        faults.append("every p(k) must be a positive integer")
        return faults
    if p_of(p, 1) != 2 ** (N - 1):
        faults.append(f"p(1) = {p_of(p, 1)}, not {2 ** (N - 1)}")
    total = 2 ** N - 1 + 2 * OVER_RANGE
    if sum(p) != total:
        faults.append(f"sum of p(k) = {sum(p)}, not {total}")
    for k, qk in enumerate(redundancy(p), start=1):
        if qk < 0:
            faults.append(f"q({k}) = {qk} leaves codes unreachable")
    return faults


def derivation_violations(p, tau_ns, sigma):
    if tau_ns is None:
        return []
    faults = []
    q = redundancy(p)
    e = settling_error(p, tau_ns)
    for k, (qk, ek, mk) in enumerate(zip(q, e, margins(p, tau_ns, sigma)), start=1):
        if mk is not None and mk <= 0:
            faults.append(f"step {k}: q = {qk} does not exceed e = {ek:.3f} by 3 sigma")
        if qk == 0 and ek > UNCORRECTED_ERROR:
            faults.append(f"step {k}: q = 0 with e = {ek:.3f} LSB")
    return faults


# SEARCH

def _find_set(steps, tau_ns, sigma, threshold):
    """First set in descending-p order whose enforced margins are all at least threshold.

    The state after step k is (k, R, e(k)) with R the sum still to place. A larger
    e(k) only makes later steps harder, so each (k, R) keeps the largest e(k) that
    worked and the smallest that failed.
    """
    x = math.exp(-STEP_SETTLING_NS / tau_ns)
    worked = {}
    failed = {}

    def place(k, remaining, e):
        key = (k, remaining)
        if key in worked and e <= worked[key][0]:
            return worked[key][1]
        if key in failed and e >= failed[key]:
            return None
        tail = None
        if k == steps:
            if remaining == 0 and e <= UNCORRECTED_ERROR:
                tail = ()
        else:
            left = steps - k
            for p_next in range((remaining + 1) // 2, 0, -1):
                rest = remaining - p_next
                if not left - 1 <= rest <= 2 ** (left - 1) - 1:
                    continue
                q = remaining + 1 - 2 * p_next  # eq. (5) with the rest summed
                if e > ENFORCED_ERROR:
                    if q - e - NOISE_SIGMAS * sigma < threshold:
                        continue
                elif q == 0 and e > UNCORRECTED_ERROR:
                    continue
                found = place(k + 1, rest, (e + p_next) * x)
                if found is not None:
                    tail = (p_next,) + found
                    break
        if tail is None:
            failed[key] = min(failed.get(key, math.inf), e)
        elif key not in worked or e > worked[key][0]:
            worked[key] = (e, tail)
        return tail

    first = 2 ** (N - 1)
    e_first = first * math.exp(-FIRST_SETTLING_NS / tau_ns)
    tail = place(1, 2 ** N - 1 + 2 * OVER_RANGE - first, e_first)
    return None if tail is None else (first,) + tail


def derive(steps, tau_ns, sigma):
    """The set of this length with the largest smallest margin, or None if none meets the rule."""
    best = _find_set(steps, tau_ns, sigma, 0.0)
    if best is None:
        return None
    low, high = 0.0, float(2 ** N)
    for _ in range(SEARCH_ITERATIONS):
        middle = (low + high) / 2
        found = _find_set(steps, tau_ns, sigma, middle)
        if found is None:
            high = middle
        else:
            low, best = middle, found
    if derivation_violations(best, tau_ns, sigma):
        return None
    return best


def binary_set():
    return tuple(2 ** (N - k) for k in range(1, N + 1))


def build_sets():
    sets = {}
    for spec in SPECS:
        if spec.tau_ns is None:
            p = binary_set()
        else:
            p = derive(spec.steps, spec.tau_ns, noise_sigma(spec.corners))
            if p is None:
                raise SystemExit(f"no {spec.steps}-step set meets the rule at tau = {spec.tau_ns} ns")
        if len(p) != spec.steps:
            raise SystemExit(f"set {spec.name} has {len(p)} steps, expected {spec.steps}")
        sets[spec.name] = p
    return sets


# REPORT

def describe(spec, p):
    lines = []
    q = redundancy(p)
    if spec.tau_ns is None:
        lines.append(f"set {spec.name}  TRIM={spec.trim:02b}  M={len(p)}  not derived")
        lines.append("   k   p(k)   q(k)")
        for k in range(1, len(p) + 1):
            lines.append(f"  {k:2d}  {p_of(p, k):5d}  {q[k - 1]:5d}")
        return "\n".join(lines)
    sigma = noise_sigma(spec.corners)
    lines.append(f"set {spec.name}  TRIM={spec.trim:02b}  M={len(p)}  tau {spec.tau_ns:g} ns  "
                 f"sigma {sigma:.3f} LSB at {', '.join(spec.corners)}")
    e = settling_error(p, spec.tau_ns)
    m = margins(p, spec.tau_ns, sigma)
    lines.append("   k   p(k)   q(k)     e(k)   margin")
    for k in range(1, len(p) + 1):
        shown = "       -" if m[k - 1] is None else f"{m[k - 1]:8.3f}"
        lines.append(f"  {k:2d}  {p_of(p, k):5d}  {q[k - 1]:5d}  {e[k - 1]:7.3f}  {shown}")
    lines.append(f"  smallest margin = {smallest_margin(p, spec.tau_ns, sigma):.3f} LSB")
    return "\n".join(lines)


# PACKAGE

def package_text(sets):
    by_name = {spec.name: spec for spec in SPECS}
    out = []
    out.append("// Generated by model/sets.py. Do not edit, run python3 -m model.sets --write.")
    out.append("package sar_sets_pkg;")
    out.append("")
    out.append("  // STEP COUNT M PER TRIM")
    out.append("  function automatic logic [3:0] step_count(input logic [1:0] trim);")
    out.append("    case (trim)")
    for name, p in sets.items():
        out.append(f"      2'b{by_name[name].trim:02b}: step_count = 4'd{len(p)};  // set {name}")
    out.append("      default: step_count = 4'd13;")
    out.append("    endcase")
    out.append("  endfunction")
    out.append("")
    out.append("  // STEP SIZE p(k) PER TRIM, p(M+1) = 0")
    out.append("  function automatic logic [9:0] step_size(input logic [1:0] trim, input logic [3:0] k);")
    out.append("    case ({trim, k})")
    for name, p in sets.items():
        trim = by_name[name].trim
        for k in range(1, len(p) + 2):
            out.append(f"      {{2'b{trim:02b}, 4'd{k}}}: step_size = 10'd{p_of(p, k)};")
    out.append("      default: step_size = 10'd0;")
    out.append("    endcase")
    out.append("  endfunction")
    out.append("")
    out.append("endpackage")
    return "\n".join(out) + "\n"


def check_sets(sets):
    faults = []
    for spec in SPECS:
        p = sets[spec.name]
        faults += [f"set {spec.name}: {f}" for f in sum_rule_violations(p)]
        if spec.tau_ns is not None:
            faults += [f"set {spec.name}: {f}" for f in derivation_violations(p, spec.tau_ns, noise_sigma(spec.corners))]
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sets")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--check", action="store_true", help="fail if the committed package is stale")
    action.add_argument("--write", action="store_true", help="rewrite the package")
    parser.add_argument("--package", type=Path, default=PACKAGE_PATH)
    args = parser.parse_args(argv)

    sets = build_sets()
    for spec in SPECS:
        print(describe(spec, sets[spec.name]))
        print()
    faults = check_sets(sets)
    for fault in faults:
        print(f"FAIL {fault}")
    text = package_text(sets)

    if args.write:
        if faults:
            return 1
        args.package.write_text(text)
        print(f"wrote {args.package}")
        return 0

    with tempfile.TemporaryDirectory() as scratch:
        fresh = Path(scratch) / "sar_sets_pkg.sv"
        fresh.write_text(text)
        regenerated = fresh.read_text()
    if not args.package.is_file():
        print(f"FAIL {args.package} is missing")
        return 1
    if args.package.read_text() != regenerated:
        print(f"FAIL {args.package} differs from the generator's output")
        return 1
    if faults:
        return 1
    print(f"{args.package} matches the generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
