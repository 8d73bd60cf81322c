"""Differential and integral nonlinearity of the converter from the code histogram of a ramp."""

from dataclasses import dataclass

import numpy as np

from sarmeas import BITS

CODES = 2**BITS
MINIMUM_HITS = 32


class HistogramError(ValueError):
    """The ramp record is empty, out of range, too short or does not cover full scale."""


@dataclass
class CodeDensity:
    dnl: np.ndarray        # codes 1 to 1022, in LSB
    inl: np.ndarray        # upper transition of codes 1 to 1022, in LSB
    dnl_max_lsb: float
    inl_max_lsb: float
    missing_codes: int
    dnl_ok: int


def code_hits(codes):
    codes = np.asarray(codes).ravel()
    if codes.size == 0:
        raise HistogramError("the ramp record is empty")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise HistogramError("the ramp record holds a value that is not a whole code")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise HistogramError(f"codes run from {codes.min():.0f} to {codes.max():.0f}, "
                             f"outside 0 to {CODES - 1}")
    hits = np.bincount(codes.astype(int), minlength=CODES)
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise HistogramError(f"the ramp never reached code {end}: it did not cover full scale")
    return hits


def code_density(codes):
    """The end codes also collect the overdrive beyond full scale, so only inner codes count."""
    hits = code_hits(codes)
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < MINIMUM_HITS:
        raise HistogramError(f"{mean:.1f} hits a code, at least {MINIMUM_HITS} are needed")

    # DNL
    dnl = inner / mean - 1
    dnl_max = float(np.max(np.abs(dnl)))
    missing = int(np.count_nonzero(inner == 0))

    # INL
    # The running sum of DNL is the error of each code's upper transition. The line through
    # its first and last values is removed, so both ends of the INL are zero.
    transitions = np.cumsum(dnl)
    inl = transitions - np.linspace(transitions[0], transitions[-1], len(transitions))

    return CodeDensity(dnl=dnl,
                       inl=inl,
                       dnl_max_lsb=dnl_max,
                       inl_max_lsb=float(np.max(np.abs(inl))),
                       missing_codes=missing,
                       dnl_ok=int(dnl_max < 1 and missing == 0))
