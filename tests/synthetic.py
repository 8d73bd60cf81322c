"""Writes converter waveforms with a known answer in the format of ngspice's wrdata."""

import numpy as np

from sarmeas import CLOCK_PERIOD_S, LSB_V, stimulus
from sarmeas.waveform import COLUMNS

VDD = 1.8


def ideal_code(input_v, gain=1.0, offset_lsb=0.0, lsb_v=LSB_V):
    code = np.floor(512 + gain * input_v / lsb_v + offset_lsb)
    return int(np.clip(code, 0, 1023))


def waveform_table(levels, codes, supply_current=-20e-6, reference_current=-5e-6):
    """levels and codes include the settling conversion, whose valid stays low."""
    step = CLOCK_PERIOD_S / 8
    stop = stimulus.conversion_start(len(levels)) + 0.5e-6
    time = np.arange(0, stop, step)
    signals = {name: np.zeros_like(time) for name in COLUMNS}
    source = np.full_like(time, levels[0])
    for index, level in enumerate(levels):
        start = stimulus.conversion_start(index)
        track = (time >= start) & (time < start + 3 * CLOCK_PERIOD_S)
        signals["sample"][track] = VDD
        if index > 0:
            source[time >= start - stimulus.CONVERSION_S / 2] = level
        load = start + 14 * CLOCK_PERIOD_S
        data_window = time >= load
        for bit in range(10):
            level_bit = VDD if (codes[index] >> bit) & 1 else 0.0
            signals[f"d{bit}"][data_window] = level_bit
        if index > 0:
            strobe = data_window & (time < load + CLOCK_PERIOD_S)
            signals["valid"][strobe] = VDD
    signals["inp_source"] = 0.6 + source / 2
    signals["inn_source"] = 0.6 - source / 2
    signals["supply_current"][:] = supply_current
    signals["reference_current"][:] = reference_current
    columns = []
    for name in COLUMNS:
        columns.extend([time, signals[name]])
    return np.column_stack(columns)


def write(path, levels, codes, **currents):
    np.savetxt(path, waveform_table(levels, codes, **currents), fmt="%.9e")
    return path
