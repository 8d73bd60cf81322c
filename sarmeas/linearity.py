"""Endpoint gain and offset removal, and what is left of each code after it."""

from dataclasses import dataclass

import numpy as np

from sarmeas import BITS, LSB_V

# The ideal straight line through the code centres: code k is output for inputs from
# (k - 512) LSB to (k - 511) LSB.
MID_CODE = 2 ** (BITS - 1) - 0.5


class PolarityError(Exception):
    """Codes fall as the input rises: the comparator or the data bits are swapped."""


@dataclass
class EndpointFit:
    slope_codes_per_v: float
    offset_codes: float
    errors_lsb: np.ndarray

    @property
    def code_error_lsb(self):
        return float(np.max(np.abs(self.errors_lsb)))

    @property
    def gain_error_pct(self):
        return (self.slope_codes_per_v * LSB_V - 1) * 100

    @property
    def offset_error_lsb(self):
        return self.offset_codes - MID_CODE


def endpoint_fit(inputs_v, codes):
    """Draws the line through the codes of the lowest and the highest input."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs_v) != len(codes) or len(codes) < 3:
        raise ValueError("an endpoint fit needs at least three inputs, each with its code")
    low = int(np.argmin(inputs_v))
    high = int(np.argmax(inputs_v))
    span = inputs_v[high] - inputs_v[low]
    if span <= 0:
        raise ValueError("an endpoint fit needs two different inputs")
    slope = (codes[high] - codes[low]) / span
    if slope <= 0:
        raise PolarityError(f"codes run from {codes[low]:.0f} to {codes[high]:.0f} "
                            f"as the input rises from {inputs_v[low]:.4f} to {inputs_v[high]:.4f} V")
    offset = codes[low] - slope * inputs_v[low]
    errors = codes - (offset + slope * inputs_v)
    return EndpointFit(slope_codes_per_v=slope, offset_codes=offset, errors_lsb=errors)
