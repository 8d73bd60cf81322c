import csv
from pathlib import Path

import numpy as np
import pytest

from sarmeas import LSB_V, linearity, post, stimulus
from sarmeas.waveform import WaveformError, read
from tests import synthetic

CASES = Path(__file__).parent / "cases"


def load_codes(name):
    with open(CASES / name) as table:
        rows = list(csv.DictReader(table))
    return [float(row["input_v"]) for row in rows], [int(row["code"]) for row in rows]


def dc_waveform(tmp_path, codes_of=synthetic.ideal_code):
    levels = stimulus.dc_levels()
    codes = [codes_of(level) for level in levels]
    synthetic.write(tmp_path / post.WAVEFORM_FILE, levels, codes)
    return tmp_path


# ENDPOINT FIT
def test_ideal_codes_have_no_gain_or_offset_error():
    inputs, codes = load_codes("ideal_dc_codes.csv")
    fit = linearity.endpoint_fit(inputs, codes)
    assert abs(fit.gain_error_pct) < 0.2
    assert abs(fit.offset_error_lsb) < 0.6
    assert fit.code_error_lsb < 1.0


def test_known_gain_and_offset_are_reported():
    inputs, codes = load_codes("gain_offset_dc_codes.csv")
    fit = linearity.endpoint_fit(inputs, codes)
    assert fit.gain_error_pct == pytest.approx(3.0, abs=0.2)
    assert fit.offset_error_lsb == pytest.approx(4.0, abs=0.6)
    assert fit.code_error_lsb < 1.0


def test_one_bad_code_sets_the_error():
    inputs, codes = load_codes("ideal_dc_codes.csv")
    middle = len(codes) // 2
    codes[middle] += 3
    fit = linearity.endpoint_fit(inputs, codes)
    assert fit.code_error_lsb == pytest.approx(3.0, abs=1.0)
    assert fit.code_error_lsb > 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_found_in_either_order(order):
    inputs = [-0.6, -0.3, 0.0, 0.3, 0.6]
    ideal = [512 + value / LSB_V for value in inputs]
    codes = list(ideal)
    codes[1] += 1.5
    codes[3] -= 2.5
    fit = linearity.endpoint_fit(inputs[::order], codes[::order])
    assert fit.code_error_lsb == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_endpoints_are_the_extreme_inputs_in_either_order(order):
    inputs = [-0.65, -0.2, 0.1, 0.65]
    codes = [synthetic.ideal_code(value, gain=1.02) for value in inputs]
    fit = linearity.endpoint_fit(inputs[::order], codes[::order])
    assert fit.gain_error_pct == pytest.approx(2.0, abs=0.2)


def test_swapped_comparator_polarity_fails():
    inputs, codes = load_codes("ideal_dc_codes.csv")
    with pytest.raises(linearity.PolarityError):
        linearity.endpoint_fit(inputs, [1023 - code for code in codes])


# WHOLE POST ON SYNTHETIC WAVEFORMS
def test_post_of_ideal_converter(tmp_path):
    folder = dc_waveform(tmp_path)
    values, results = post.figures("converter_dc", folder, synthetic.VDD)
    assert len(results) == len(stimulus.DC_INPUTS_V)
    assert values["code_error_lsb"] < 1.0
    assert abs(values["gain_error_pct"]) < 0.2
    assert values["vdd_current_ua"] == pytest.approx(20.0, rel=1e-3)
    assert values["vref_current_ua"] == pytest.approx(5.0, rel=1e-3)


def test_post_decodes_each_code(tmp_path):
    folder = dc_waveform(tmp_path)
    _, results = post.figures("converter_dc", folder, synthetic.VDD)
    for result, level in zip(results, stimulus.DC_INPUTS_V):
        assert result.input_v == pytest.approx(level, abs=1e-6)
        assert result.code == synthetic.ideal_code(level)


def test_lsb_is_known():
    assert 10 * LSB_V * 1e3 == pytest.approx(13.672, abs=1e-3)


def test_post_reads_a_gain_error_of_a_converter(tmp_path):
    folder = dc_waveform(tmp_path, lambda level: synthetic.ideal_code(level, gain=0.96))
    values, _ = post.figures("converter_dc", folder, synthetic.VDD)
    assert values["gain_error_pct"] == pytest.approx(-4.0, abs=0.2)
    assert values["code_error_lsb"] < 1.0


def test_post_fails_on_swapped_polarity(tmp_path):
    folder = dc_waveform(tmp_path, lambda level: 1023 - synthetic.ideal_code(level))
    assert post.main(["converter_dc", "--folder", str(folder), "--vdd", "1.8"]) == 1


def test_post_fails_on_missing_waveform(tmp_path):
    assert post.main(["converter_dc", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    with pytest.raises(WaveformError, match="missing"):
        read(tmp_path / post.WAVEFORM_FILE)


def test_post_fails_on_truncated_waveform(tmp_path):
    folder = dc_waveform(tmp_path)
    path = folder / post.WAVEFORM_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    with pytest.raises(WaveformError):
        post.figures("converter_dc", folder, synthetic.VDD)
    assert post.main(["converter_dc", "--folder", str(folder), "--vdd", "1.8"]) == 1


def test_post_fails_on_garbled_waveform(tmp_path):
    (tmp_path / post.WAVEFORM_FILE).write_text("0 1 2\nnot numbers here\n")
    assert post.main(["converter_dc", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def test_post_prints_figures(tmp_path, capsys):
    folder = dc_waveform(tmp_path)
    assert post.main(["converter_dc", "--folder", str(folder), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    for name in ["code_error_lsb", "gain_error_pct", "offset_error_lsb", "vdd_current_ua",
                 "vref_current_ua"]:
        assert f"{name} = " in printed


def test_stimulus_plans_every_dc_input():
    levels = stimulus.dc_levels()
    assert levels[stimulus.SETTLING_CONVERSIONS:] == stimulus.DC_INPUTS_V
    assert max(abs(level) for level in levels) == pytest.approx(0.65)
    assert np.isclose(stimulus.DC_INPUTS_V[1], 10 * LSB_V)
