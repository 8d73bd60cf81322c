import numpy as np
import pytest

from sarmeas.histogram import HistogramError, code_density

INNER_CODES = 1022
CODE = 500


def ramp_codes(widths, hits_per_lsb=100, overdrive_lsb=3):
    """Samples sit half a step off every transition, so a code gets width * hits_per_lsb hits."""
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    count = int(round((transitions[-1] + 2 * overdrive_lsb) * hits_per_lsb))
    ramp = (np.arange(count) + 0.5) / hits_per_lsb - overdrive_lsb
    return np.searchsorted(transitions, ramp, side="right")


def ideal_widths():
    return np.ones(INNER_CODES)


# KNOWN CODE WIDTHS
def test_ideal_ramp_has_no_nonlinearity():
    density = code_density(ramp_codes(ideal_widths()))
    assert len(density.dnl) == len(density.inl) == INNER_CODES
    assert np.max(np.abs(density.dnl)) < 1e-9
    assert np.max(np.abs(density.inl)) < 1e-9
    assert density.missing_codes == 0
    assert density.dnl_ok == 1


@pytest.mark.parametrize("first, second", [(1.5, 0.5), (0.5, 1.5)])
def test_wide_and_narrow_neighbours_in_either_order(first, second):
    widths = ideal_widths()
    widths[CODE - 1] = first
    widths[CODE] = second
    density = code_density(ramp_codes(widths))
    assert density.dnl[CODE - 1] == pytest.approx(first - 1)
    assert density.dnl[CODE] == pytest.approx(second - 1)
    assert density.dnl_max_lsb == pytest.approx(0.5)
    assert density.inl_max_lsb == pytest.approx(0.5)
    assert density.dnl_ok == 1


def test_inl_follows_the_running_sum():
    widths = ideal_widths()
    widths[299] = 1.5
    widths[699] = 0.5
    density = code_density(ramp_codes(widths))
    assert density.inl[CODE - 1] == pytest.approx(0.5)
    assert density.inl[800] == pytest.approx(0.0, abs=1e-9)
    assert density.inl_max_lsb == pytest.approx(0.5)


def test_inl_ends_are_zero():
    widths = ideal_widths()
    widths[0] = 1.5
    widths[-1] = 0.5
    density = code_density(ramp_codes(widths))
    assert density.inl[0] == pytest.approx(0.0, abs=1e-9)
    assert density.inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert density.inl_max_lsb == pytest.approx(0.5, abs=1e-3)


def test_missing_code_fails():
    widths = ideal_widths()
    widths[CODE - 1] = 0.0
    widths[CODE] = 2.0
    density = code_density(ramp_codes(widths))
    assert density.missing_codes == 1
    assert density.dnl[CODE - 1] == pytest.approx(-1.0)
    assert density.dnl_ok == 0


@pytest.mark.parametrize("error, ok", [(-0.9, 1), (1.1, 0)])
def test_dnl_limit_of_one_lsb(error, ok):
    widths = ideal_widths()
    widths[CODE - 1] += error
    others = round(abs(error) / 0.1)
    widths[700:700 + others] -= error / others
    density = code_density(ramp_codes(widths))
    assert density.dnl[CODE - 1] == pytest.approx(error)
    assert density.dnl_max_lsb == pytest.approx(abs(error))
    assert density.missing_codes == 0
    assert density.dnl_ok == ok


# RECORDS THAT MUST FAIL
def test_too_few_hits_fail():
    assert code_density(ramp_codes(ideal_widths(), hits_per_lsb=32)).dnl_ok == 1
    with pytest.raises(HistogramError, match="hits"):
        code_density(ramp_codes(ideal_widths(), hits_per_lsb=31))


@pytest.mark.parametrize("codes", [[], np.array([], dtype=int)])
def test_empty_record_fails(codes):
    with pytest.raises(HistogramError, match="empty"):
        code_density(codes)


@pytest.mark.parametrize("outlier", [-1, 1024, 511.5])
def test_code_outside_the_range_fails(outlier):
    codes = np.append(ramp_codes(ideal_widths()), outlier)
    with pytest.raises(HistogramError):
        code_density(codes)


@pytest.mark.parametrize("end", [0, 1023])
def test_ramp_short_of_full_scale_fails(end):
    codes = ramp_codes(ideal_widths())
    with pytest.raises(HistogramError, match=f"code {end}"):
        code_density(codes[codes != end])
