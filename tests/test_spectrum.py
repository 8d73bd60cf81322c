import numpy as np
import pytest

from sarmeas.spectrum import SpectrumError, sine_figures

LENGTH = 4096
CYCLES = 127
FULL_SCALE_AMPLITUDE = 512


def sine(cycles=CYCLES, amplitude=400.0, length=LENGTH, phase=0.3):
    index = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * index / length + phase)


def quantised(values):
    return np.clip(np.floor(512 + values), 0, 1023).astype(int)


# FIGURES OF KNOWN RECORDS
def test_ideal_quantiser_near_full_scale():
    amplitude = FULL_SCALE_AMPLITUDE * 10 ** (-0.5 / 20)
    values = sine(amplitude=amplitude)
    codes = quantised(values)
    error = codes - 511.5 - values
    expected = 10 * np.log10(amplitude**2 / 2 / np.var(error))
    figures = sine_figures(codes, CYCLES, LENGTH)
    assert figures.sndr_db == pytest.approx(expected, abs=0.05)
    assert figures.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
    assert figures.enob == pytest.approx(9.92, abs=0.05)
    assert figures.amplitude_codes == pytest.approx(amplitude, abs=0.05)
    assert figures.signal_bin == CYCLES
    assert figures.sfdr_db > figures.sndr_db


def test_gaussian_noise_of_known_sigma():
    sigma = 2.0
    noise = np.random.default_rng(7).normal(0, sigma, LENGTH)
    figures = sine_figures(512 + sine() + noise, CYCLES, LENGTH)
    assert figures.sndr_db == pytest.approx(10 * np.log10(400**2 / 2 / sigma**2), abs=0.3)


def test_third_harmonic_sets_the_spurious_free_range():
    harmonic = sine(cycles=3 * CYCLES, amplitude=400 * 10 ** (-70 / 20), phase=1.0)
    figures = sine_figures(512 + sine() + harmonic, CYCLES, LENGTH)
    assert figures.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert figures.sndr_db == pytest.approx(70.0, abs=0.1)


def test_harmonic_folded_beside_the_signal_is_not_leakage():
    cycles = 1365
    distortion = 0.01 * sine(cycles=cycles) ** 2 / 400
    figures = sine_figures(512 + sine(cycles=cycles) + distortion, cycles, LENGTH)
    assert figures.sfdr_db == pytest.approx(20 * np.log10(400 / 2), abs=0.1)


# RECORDS THAT MUST FAIL
@pytest.mark.parametrize("actual", [100.5, 101.01])
def test_record_that_is_not_coherent_fails(actual):
    with pytest.raises(SpectrumError):
        sine_figures(quantised(sine(cycles=actual)), 101, LENGTH)


@pytest.mark.parametrize("cycles", [100.5, 0, 2048])
def test_cycle_count_that_is_not_whole_fails(cycles):
    with pytest.raises(SpectrumError, match="not a whole number"):
        sine_figures(quantised(sine()), cycles, LENGTH)


def test_cycle_count_sharing_a_factor_with_the_length_fails():
    with pytest.raises(SpectrumError, match="share a factor"):
        sine_figures(quantised(sine(cycles=128)), 128, LENGTH)


def test_signal_in_another_bin_fails():
    with pytest.raises(SpectrumError, match="bin 127 is not below the signal bin 129"):
        sine_figures(quantised(sine()), 129, LENGTH)


@pytest.mark.parametrize("record", [None, [], np.array([])])
def test_empty_record_fails(record):
    with pytest.raises(SpectrumError, match="empty"):
        sine_figures(record, CYCLES, LENGTH)


def test_truncated_record_fails():
    with pytest.raises(SpectrumError, match="4095 samples"):
        sine_figures(quantised(sine())[:-1], CYCLES, LENGTH)


def test_length_that_is_not_a_power_of_two_fails():
    with pytest.raises(SpectrumError, match="power of two"):
        sine_figures(quantised(sine(length=4000)), CYCLES, 4000)
