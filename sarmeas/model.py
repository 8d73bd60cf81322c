"""Command benches of the real-number model: block runs at the corner and seed, then Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sarmeas import histogram, linearity, post, spectrum

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/sar_logic.sv", "model/sar_adc_model.sv", "model/model_bench.sv"]
SEQUENCER_SOURCE = "benches/model_steps_sequencer.sv"

SINE_LENGTH = 4096
SINE_CYCLES = 67
SINE_LEVEL_DB = -0.5
RAMP_CONVERSIONS = 36000
RAMP_BEYOND = 0.02    # of full scale, past each end
EDGE_STEP_LSB = 0.05
EDGE_REACH_LSB = 2.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """A block run or the model run failed or left a figure out."""


# DECKS
def expand(path):
    """The deck's text with $ROOT resolved and the project's own includes inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        included = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if included:
            lines.extend(expand(ROOT / included.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def corner_deck(path):
    """A project deck run at the corner and seed: signoff's header and netlist under its title."""
    lines = expand(ROOT / path)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def simulate(path, folder, name, expected):
    """Runs one deck in the run folder and returns the figures that it echoes."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(corner_deck(path))
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " failed" in lowered or "simulation interrupted" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    values = figures_of(text)
    missing = [key for key in expected if key not in values]
    if missing:
        raise SimulationError(f"{name} printed no {', '.join(missing)}")
    return values


def compile_verilog(sources, target):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)]
                            + [str(ROOT / source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog: {result.stderr.strip()}")


# PARAMETERS FROM THE BLOCK RUNS
def block_parameters(folder):
    """Steps, dilution, offset against common mode and noise at this corner and seed."""
    compile_verilog([SEQUENCER_SOURCE], Path(folder) / "model_steps_sequencer.vvp")
    step_names = [f"step_{side}_{bit}" for side in "pn" for bit in range(9)]
    steps = simulate("benches/model_steps.sp", folder, "model_steps", step_names + ["dilution"])
    offsets = simulate("benches/comparator_offset.sp", folder, "comparator_offset",
                       ["offset_low_cm_mv", "offset_cm035_mv", "offset_cm045_mv",
                        "offset_high_cm_mv"])
    noise = simulate("benches/noise.sp", folder, "noise",
                     ["comparator_mv", "latch_mv", "array_pf"])

    parameters = {name: steps[name] for name in step_names}
    parameters["offset_cm025"] = offsets["offset_low_cm_mv"] * 1e-3
    parameters["offset_cm035"] = offsets["offset_cm035_mv"] * 1e-3
    parameters["offset_cm045"] = offsets["offset_cm045_mv"] * 1e-3
    parameters["offset_cm060"] = offsets["offset_high_cm_mv"] * 1e-3
    parameters["dilution"] = steps["dilution"]
    parameters["array_c"] = noise["array_pf"] * 1e-12
    parameters["noise_rms"] = math.hypot(noise["comparator_mv"], noise["latch_mv"]) * 1e-3
    parameters["temperature"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    for side in "pn":
        steps = [parameters[f"step_{side}_{bit}"] for bit in range(9)]
        if min(steps) <= 0:
            raise SimulationError(f"side {side} has a step that is not positive: {steps}")
        for bit in range(1, 9):
            ratio = steps[bit] / steps[bit - 1]
            if not 1.5 < ratio < 2.5:
                raise SimulationError(f"step {bit} of side {side} is {ratio:.3f} times step "
                                      f"{bit - 1}")
    if not 1.0 <= parameters["dilution"] < 2.0:
        raise SimulationError(f"dilution {parameters['dilution']:.4f} is out of range")


def full_scale(parameters):
    """Differential span of the 1024 codes: 1024 of the smallest step, taken from every step."""
    total = 0.0
    for side in "pn":
        steps = [parameters[f"step_{side}_{bit}"] for bit in range(9)]
        total += sum(steps) + steps[0]
    return total


def write_parameters(parameters, path):
    with open(path, "w") as table:
        for name, value in parameters.items():
            table.write(f"{name} {value:.9g}\n")


def static_transitions(parameters):
    """Input levels of the 1023 code transitions of the noiseless model with no offset.

    Codes c - 1 and c share every decision above the lowest set bit m of c, and they part at the
    decision of bit m, whose threshold is the sum of the steps that the decisions above it switched.
    """
    step_p = [parameters[f"step_p_{bit}"] for bit in range(9)]
    step_n = [parameters[f"step_n_{bit}"] for bit in range(9)]
    levels = np.empty(1023)
    for code in range(1, 1024):
        lowest = (code & -code).bit_length() - 1
        level = 0.0
        for position in range(9, lowest, -1):
            if code >> position & 1:
                level += step_p[position - 1]
            else:
                level -= step_n[position - 1]
        levels[code - 1] = level
    return levels


def static_dnl(parameters):
    """Largest DNL of the codes between the transitions, from the measured steps alone."""
    widths = np.diff(static_transitions(parameters))
    if np.any(widths <= 0):
        raise SimulationError("the steps give a code of no width")
    return float(np.max(np.abs(widths / widths.mean() - 1)))


def noiseless(parameters):
    """The same parameters with the comparator and kT/C noise taken out."""
    quiet = dict(parameters)
    quiet["noise_rms"] = 0.0
    quiet["temperature"] = -273.15  # the model's kT/C term vanishes at absolute zero
    return quiet


def edge_shift(folder, parameters, common_mode, inputs, codes):
    """Largest input shift, over the inputs, that the noiseless model needs to give each code.

    Each input is searched outward in steps of EDGE_STEP_LSB; a code not reached within
    EDGE_REACH_LSB counts as one step beyond it.
    """
    lsb = full_scale(parameters) / 1024
    count = int(round(EDGE_REACH_LSB / EDGE_STEP_LSB))
    shifts = [0.0] + [sign * step * EDGE_STEP_LSB for step in range(1, count + 1) for sign in (-1, 1)]
    trials = [value + shift * lsb for value in inputs for shift in shifts]
    trial_codes = run_model(folder, noiseless(parameters), common_mode, trials, "edge")
    worst = 0.0
    for index, code in enumerate(codes):
        found = [abs(shift) for shift, trial in zip(shifts, trial_codes[index * len(shifts):])
                 if trial == code]
        worst = max(worst, found[0] if found else EDGE_REACH_LSB + EDGE_STEP_LSB)
    return worst


# MODEL RUN
def run_model(folder, parameters, common_mode, differences, tag):
    """Converts each difference around the common mode and returns the model's codes."""
    folder = Path(folder)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameters, parameter_file)
    program = folder / "model.vvp"
    if not program.exists():
        compile_verilog(MODEL_SOURCES, program)
    inputs = folder / f"{tag}_inputs.txt"
    codes = folder / f"{tag}_codes.txt"
    inputs.write_text("".join(f"{common_mode:.6f} {value:.9f}\n" for value in differences))
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameter_file}",
                             f"+inputs={inputs}", f"+codes={codes}", f"+seed={seed}"],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout.lower()
    if result.returncode != 0 or "error" in output or "fatal" in output:
        raise SimulationError(f"model run {tag}: {(result.stdout + result.stderr).strip()}")
    values = np.loadtxt(codes, dtype=int, ndmin=1) if codes.stat().st_size else np.array([])
    if len(values) != len(differences):
        raise SimulationError(f"model run {tag} gave {len(values)} codes for "
                              f"{len(differences)} inputs")
    return values


# BENCHES
def converter_dc(folder, vdd):
    transistor = simulate("benches/converter_dc.sp", folder, "converter_dc", ["top_plate_min_mv"])
    values, results = post.figures("converter_dc", folder, vdd)
    parameters = block_parameters(folder)
    inputs = [result.input_v for result in results]
    codes = run_model(folder, parameters, float(os.environ["SIGNOFF_VCM"]), inputs, "dc")
    with open(Path(folder) / "codes.csv", "w") as table:
        table.write("input_v,code,model_code\n")
        for result, code in zip(results, codes):
            table.write(f"{result.input_v:.6f},{result.code},{code}\n")
    values["top_plate_min_mv"] = transistor["top_plate_min_mv"]
    values["model_difference_lsb"] = max(abs(int(code) - result.code)
                                         for code, result in zip(codes, results))
    values["model_edge_lsb"] = edge_shift(folder, parameters, float(os.environ["SIGNOFF_VCM"]),
                                          inputs, [result.code for result in results])
    return values, parameters


def sine(folder, length=SINE_LENGTH, cycles=SINE_CYCLES):
    parameters = block_parameters(folder)
    span = full_scale(parameters)
    amplitude = span / 2 * 10 ** (SINE_LEVEL_DB / 20)
    phase = 2 * np.pi * cycles * np.arange(length) / length
    differences = amplitude * np.sin(phase + 0.3)
    codes = run_model(folder, parameters, float(os.environ["SIGNOFF_VCM"]), differences, "sine")
    result = spectrum.sine_figures(codes, cycles, length)
    values = {"sndr_db": result.sndr_db, "enob": result.enob, "sfdr_db": result.sfdr_db,
              "full_scale_v": span, "amplitude_v": amplitude,
              "dnl_static_lsb": static_dnl(parameters)}
    return values, parameters


def dnl(folder, conversions=RAMP_CONVERSIONS):
    parameters = block_parameters(folder)
    span = full_scale(parameters)
    reach = span / 2 * (1 + RAMP_BEYOND)
    differences = np.linspace(-reach, reach, conversions)
    codes = run_model(folder, parameters, float(os.environ["SIGNOFF_VCM"]), differences, "ramp")
    result = histogram.code_density(codes)
    with open(Path(folder) / "linearity.csv", "w") as table:
        table.write("code,dnl_lsb,inl_lsb\n")
        for code, (step, integral) in enumerate(zip(result.dnl, result.inl), start=1):
            table.write(f"{code},{step:.5f},{integral:.5f}\n")
    values = {"dnl_ok": result.dnl_ok, "dnl_max_lsb": result.dnl_max_lsb,
              "inl_max_lsb": result.inl_max_lsb, "missing_codes": result.missing_codes,
              "full_scale_v": span}
    return values, parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["converter_dc", "sine", "dnl"])
    parser.add_argument("--length", type=int, default=SINE_LENGTH, help="sine record length")
    parser.add_argument("--cycles", type=int, default=SINE_CYCLES, help="sine cycles in the record")
    parser.add_argument("--conversions", type=int, default=RAMP_CONVERSIONS,
                        help="conversions of the DNL ramp")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if arguments.bench == "converter_dc":
            values, parameters = converter_dc(folder, float(os.environ["SIGNOFF_VDD"]))
        elif arguments.bench == "sine":
            values, parameters = sine(folder, arguments.length, arguments.cycles)
        else:
            values, parameters = dnl(folder, arguments.conversions)
    except (SimulationError, post.WaveformError, linearity.PolarityError, spectrum.SpectrumError,
            histogram.HistogramError, ValueError, KeyError, OSError) as error:
        print(f"model {arguments.bench}: {error}", file=sys.stderr)
        return 1

    # PARAMETERS BESIDE THE FIGURES
    printed = dict(values)
    printed.update({
        "model_step8_mv": 1e3 * (parameters["step_p_8"] + parameters["step_n_8"]) / 2,
        "model_step0_mv": 1e3 * (parameters["step_p_0"] + parameters["step_n_0"]) / 2,
        "model_offset_low_cm_mv": 1e3 * parameters["offset_cm025"],
        "model_offset_high_cm_mv": 1e3 * parameters["offset_cm060"],
        "model_dilution": parameters["dilution"],
        "model_noise_mv": 1e3 * parameters["noise_rms"],
        "model_array_pf": 1e12 * parameters["array_c"],
    })
    for name, value in printed.items():
        print(f"{name} = {round(float(value), 6):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
