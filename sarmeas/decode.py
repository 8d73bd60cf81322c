"""Recovers the converter's codes, and the input each one sampled, from its waveform."""

from dataclasses import dataclass

import numpy as np

from sarmeas.waveform import DATA_BITS, TRIM_BITS, WaveformError

# valid rises on a clock edge and the data settled on the same edge, so the bits are
# read a quarter period later, well inside the one-cycle strobe.
READ_DELAY_S = 78e-9


@dataclass
class Conversion:
    sample_time: float     # end of track, when the top plates were isolated
    input_v: float         # differential source voltage at that instant
    code: int
    trim: int              # comparator trim code when the data were read


def crossings(time, signal, threshold, rising):
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word(wave, bits, time, threshold):
    """The binary word of the named pins at that time, most significant first."""
    value = 0
    for name in bits:
        value = 2 * value + int(np.interp(time, wave.time, wave[name]) > threshold)
    return value


def conversions(wave, vdd):
    """Each valid strobe gives the code of the conversion whose track ended before it."""
    threshold = vdd / 2
    strobes = crossings(wave.time, wave["valid"], threshold, rising=True)
    track_ends = crossings(wave.time, wave["sample"], threshold, rising=False)
    source = wave["inp_source"] - wave["inn_source"]
    results = []
    for strobe in strobes:
        earlier = track_ends[track_ends < strobe]
        if len(earlier) == 0:
            raise WaveformError(f"valid at {strobe:.4g} s follows no sampling instant")
        read_time = strobe + READ_DELAY_S
        if read_time > wave.time[-1]:
            raise WaveformError(f"waveform ends before the data of the strobe at {strobe:.4g} s")
        code = word(wave, DATA_BITS, read_time, threshold)
        sample_time = earlier[-1]
        results.append(Conversion(sample_time=sample_time,
                                  input_v=float(np.interp(sample_time, wave.time, source)),
                                  code=code, trim=word(wave, TRIM_BITS, read_time, threshold)))
    return results
