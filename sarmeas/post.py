"""Figures of the converter benches, printed as name = number for signoff."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sarmeas import CONVERSION_S, LSB_V
from sarmeas import decode, linearity, stimulus
from sarmeas.waveform import WaveformError, read

WAVEFORM_FILE = "converter.txt"


def expected_inputs(bench, settling=stimulus.SETTLING_CONVERSIONS, inputs=stimulus.DC_INPUTS_V):
    levels = stimulus.dc_levels(settling, inputs) if bench == "converter_dc" else stimulus.sine_levels()
    return levels[settling:]


def check_inputs(results, expected):
    """Every conversion must have sampled the input the stimulus planned for it."""
    if len(results) != len(expected):
        raise WaveformError(f"{len(results)} codes in the waveform, {len(expected)} expected")
    for index, (result, planned) in enumerate(zip(results, expected)):
        if abs(result.input_v - planned) > 0.1 * LSB_V:
            raise WaveformError(f"conversion {index} sampled {result.input_v:.5f} V, "
                                f"planned {planned:.5f} V")


def average_current(wave, name, start, stop):
    window = (wave.time >= start) & (wave.time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"no samples of {name} between {start:.4g} and {stop:.4g} s")
    time = wave.time[window]
    current = wave[name][window]
    return -np.trapezoid(current, time) / (time[-1] - time[0])


def figures(bench, folder, vdd, settling=stimulus.SETTLING_CONVERSIONS, inputs=stimulus.DC_INPUTS_V):
    wave = read(Path(folder) / WAVEFORM_FILE)
    results = decode.conversions(wave, vdd)
    check_inputs(results, expected_inputs(bench, settling, inputs))
    fit = linearity.endpoint_fit([r.input_v for r in results], [r.code for r in results])
    values = {
        "code_error_lsb": fit.code_error_lsb,
        "gain_error_pct": fit.gain_error_pct,
        "offset_error_lsb": fit.offset_error_lsb,
        "offset_error_abs_lsb": abs(fit.offset_error_lsb),
    }
    if bench == "converter_dc":
        start = stimulus.conversion_start(settling)
        stop = start + len(results) * CONVERSION_S
        values["vdd_current_ua"] = average_current(wave, "supply_current", start, stop) * 1e6
        values["vref_current_ua"] = average_current(wave, "reference_current", start, stop) * 1e6
        values["first_valid_us"] = float(decode.crossings(
            wave.time, wave["valid"], vdd / 2, rising=True)[0]) * 1e6
    return values, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["converter_dc", "converter_sine"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    arguments = parser.parse_args(argv)
    try:
        values, results = figures(arguments.bench, arguments.folder, arguments.vdd)
    except (WaveformError, linearity.PolarityError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    with open(Path(arguments.folder) / "codes.csv", "w") as table:
        table.write("sample_time_s,input_v,code\n")
        for result in results:
            table.write(f"{result.sample_time:.9g},{result.input_v:.6f},{result.code}\n")
    for name, value in values.items():
        print(f"{name} = {round(value, 6):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
