"""Reads the converter waveform that the benches write with ngspice's wrdata."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

DATA_BITS = [f"d{bit}" for bit in range(9, -1, -1)]
TRIM_BITS = [f"trim{bit}" for bit in range(6, -1, -1)]
COLUMNS = DATA_BITS + ["valid", "sample", "inp_source", "inn_source", "supply_current",
                       "reference_current"] + TRIM_BITS


class WaveformError(Exception):
    """The waveform is missing, garbled or shorter than the bench needs."""


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        return self.signals[name]


def read(path, columns=COLUMNS):
    """wrdata writes a time column before every vector, so 2 * len(columns) numbers a row."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform {path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"waveform {path} is garbled: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(columns):
        raise WaveformError(f"waveform {path} has {table.shape[1]} columns and "
                            f"{table.shape[0]} rows, expected {2 * len(columns)} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"waveform {path} has time running backwards")
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}
    return Waveform(time=time, signals=signals)
