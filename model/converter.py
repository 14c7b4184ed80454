"""The differential charge-redistribution DAC and the redundant search, static.

Equation numbers refer to "An SAR ADC Algorithm with Redundancy and Digital
Error Correction" (sections II to IV).
"""

from dataclasses import dataclass

import numpy as np

from model.sets import N, p_of

BITS = tuple(range(N - 1, -1, -1))  # 9 .. 0, MSB first
FULL_SCALE_CODES = 2 ** N


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class Array:
    """Capacitance of each bit group (MSB first) and of the termination unit, in F."""

    bits: tuple
    termination: float

    def __post_init__(self):
        if len(self.bits) != N:
            raise ArrayError(f"{len(self.bits)} bit groups, not {N}")
        if not all(np.isfinite(c) and c > 0 for c in (*self.bits, self.termination)):
            raise ArrayError("every capacitance must be positive and finite")

    @property
    def total(self):
        return sum(self.bits) + self.termination

    @classmethod
    def nominal(cls, unit=1.0):
        return cls(tuple(unit * 2 ** bit for bit in BITS), unit)


def code_bits(codes):
    """d(b) of each code, MSB first: an array of shape (len(codes), N)."""
    codes = np.asarray(codes, dtype=np.int64)
    return np.stack([(codes >> bit) & 1 for bit in BITS], axis=-1)


def threshold_lsb(codes, positive, negative):
    """Differential input at which the comparator flips with CODE driving the arrays, in LSB.

    The P array takes CODE and its termination sits at VREFN; the N array takes
    the complement and its termination sits at VREFP. The bottom-plate level of
    each side as a fraction of VREF is
        B_P(D) = sum d(b) C_P(b) / C_P,tot
        B_N(D) = (sum (1 - d(b)) C_N(b) + C_N,t) / C_N,tot
    and the threshold is (B_P - B_N) VREF, or (B_P - B_N) 2^N / 2 LSB. Equal
    top-plate attenuation on both sides cancels.
    """
    d = code_bits(codes)
    p_weights = np.array(positive.bits)
    n_weights = np.array(negative.bits)
    level_p = d @ p_weights / positive.total
    level_n = ((1 - d) @ n_weights + negative.termination) / negative.total
    return (level_p - level_n) * FULL_SCALE_CODES / 2


def convert(vin_lsb, p, positive, negative):
    """Codes of the redundant search for differential inputs given in LSB.

    Decision k compares the input with the DAC at Vref(k), eq. (1), and the
    code register moves by s(k) p(k+1). After M steps the output is Vref(M)
    for s(M) = 1 and Vref(M) - 1 otherwise, eq. (2).
    """
    vin = np.atleast_1d(np.asarray(vin_lsb, dtype=float))
    code = np.full(vin.shape, p_of(p, 1), dtype=np.int64)
    decision = np.ones(vin.shape, dtype=np.int64)
    for k in range(1, len(p) + 1):
        decision = np.where(vin >= threshold_lsb(code, positive, negative), 1, -1)
        code = code + decision * p_of(p, k + 1)
    return code - (decision < 0)


def transfer(p, positive, negative):
    """(edges, codes): the static transfer as a piecewise-constant function of the input in LSB.

    Every decision is a comparison with the threshold of some code, so the
    output can change only at those thresholds. The converter is evaluated
    once between each pair of neighbouring thresholds.
    """
    levels = np.unique(threshold_lsb(np.arange(1, FULL_SCALE_CODES), positive, negative))
    span = FULL_SCALE_CODES / 2
    edges = np.concatenate(([min(levels[0] - 1, -span)], levels, [max(levels[-1] + 1, span)]))
    middles = (edges[:-1] + edges[1:]) / 2
    return edges, convert(middles, p, positive, negative)


def dnl(p, positive, negative):
    """DNL of codes 1 to 2^N - 2 in LSB: each code's input width less one; a missing code gives -1."""
    edges, codes = transfer(p, positive, negative)
    widths = np.zeros(FULL_SCALE_CODES)
    np.add.at(widths, codes, np.diff(edges))
    return widths[1:-1] - 1
