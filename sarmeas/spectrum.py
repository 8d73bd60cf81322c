"""SNDR, SFDR and ENOB of a coherently sampled sine record."""

import math
from dataclasses import dataclass

import numpy as np

# A frequency error spreads the signal into both bins beside it, while a harmonic folded
# next to it lands on one side only, so the weaker side is compared with the mean bin.
LEAKAGE_LIMIT_DB = 15.0
HARMONICS = 15


class SpectrumError(ValueError):
    """The record is missing, of the wrong length or not coherently sampled."""


@dataclass
class SineFigures:
    sndr_db: float
    sfdr_db: float
    enob: float
    amplitude_codes: float
    signal_bin: int


def check_record(record, cycles, length):
    if record is None or len(record) == 0:
        raise SpectrumError("the sine record is empty")
    if length < 4 or length & (length - 1):
        raise SpectrumError(f"record length {length} is not a power of two")
    if len(record) != length:
        raise SpectrumError(f"{len(record)} samples in the record, {length} expected")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the sine record holds a value that is not a number")
    if not float(cycles).is_integer() or not 0 < cycles < length // 2:
        raise SpectrumError(f"{cycles} cycles is not a whole number from 1 to {length // 2 - 1}")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {length} samples")


def harmonic_bins(signal_bin, length):
    """Bins where harmonics 2 to HARMONICS land after folding about Nyquist."""
    bins = set()
    for order in range(2, HARMONICS + 1):
        folded = order * signal_bin % length
        bins.add(min(folded, length - folded))
    return bins


def check_leakage(power, signal_bin, length):
    harmonics = harmonic_bins(signal_bin, length)
    sides = [index for index in (signal_bin - 1, signal_bin + 1)
             if index > 0 and index not in harmonics]
    if not sides:
        return
    others = np.delete(power[1:], signal_bin - 1)

    # The mean, not the median: an odd cycle count quantised without noise leaves every
    # even bin empty. A noise-free float sine holds only rounding error, so the floor
    # is kept well above that.
    floor = max(float(np.mean(others)), 1e-15 * power[signal_bin])
    beside = float(np.min(power[sides]))
    if beside > floor * 10 ** (LEAKAGE_LIMIT_DB / 10):
        raise SpectrumError(f"bins beside the signal bin {signal_bin} stand "
                            f"{10 * np.log10(beside / floor):.1f} dB above the mean bin: "
                            f"the record is not coherent")


def sine_figures(record, cycles, length):
    """The record holds codes or values; cycles is the whole number of input periods in it."""
    check_record(record, cycles, length)
    samples = np.asarray(record, dtype=float)
    signal_bin = int(cycles)

    # ONE-SIDED POWER
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:-1] *= 2

    # COHERENCE
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= np.max(others):
        largest = int(np.argmax(others)) + 1
        if largest >= signal_bin:
            largest += 1
        raise SpectrumError(f"bin {largest} is not below the signal bin {signal_bin}")
    check_leakage(power, signal_bin, length)

    # FIGURES
    sndr_db = 10 * np.log10(signal / np.sum(others))
    sfdr_db = 10 * np.log10(signal / np.max(others))
    return SineFigures(sndr_db=float(sndr_db),
                       sfdr_db=float(sfdr_db),
                       enob=float((sndr_db - 1.76) / 6.02),
                       amplitude_codes=float(np.sqrt(2 * signal)),
                       signal_bin=signal_bin)
