import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linearity  # noqa: E402
from model.spectrum import MeasureError  # noqa: E402


def ramp(widths, per_lsb=64):
    """Codes of a uniform ramp across codes whose widths in LSB are given, ends included."""
    return np.repeat(np.arange(len(widths)), np.round(np.asarray(widths) * per_lsb).astype(int))


def test_ideal_ramp_has_no_error():
    inner, dnl, inl = linearity.dnl_inl(ramp(np.ones(1024)))
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_wide_and_missing_codes_in_both_orders():
    widths = np.ones(1024)
    widths[100], widths[101] = 1.5, 0.5
    widths[700] = 0.0
    widths[701] = 2.0
    inner, dnl, inl = linearity.dnl_inl(ramp(widths))
    # inner code k sits at index k - 1
    assert dnl[99] == pytest.approx(0.5, abs=0.02) and dnl[100] == pytest.approx(-0.5, abs=0.02)
    assert dnl[699] == pytest.approx(-1.0, abs=0.02) and dnl[700] == pytest.approx(1.0, abs=0.02)
    assert inl[99] == pytest.approx(0.5, abs=0.03)


def test_bow_gives_end_point_inl():
    position = np.linspace(-1, 1, 1024)
    widths = 1 + 0.2 * position
    inner, dnl, inl = linearity.dnl_inl(ramp(widths, 256))
    # the running sum of 0.2 p over the lower half reaches -0.2 x 511 / 2 at mid-scale
    assert inl.min() == pytest.approx(-0.2 * 511 / 2, rel=0.05)
    assert abs(inl[0]) < 0.05 and abs(inl[-1]) < 0.05


def test_inner_codes_follow_the_record():
    widths = np.zeros(1024)
    widths[10:1001] = 1.0
    inner, dnl, inl = linearity.dnl_inl(ramp(widths))
    assert inner[0] == 11 and inner[-1] == 999 and np.allclose(dnl, 0)


@pytest.mark.parametrize("record", [None, [], np.array([0.5, 1.5]), np.array([[1, 2]]), np.array([-1, 3]),
                                    np.array([0, 1, 2, 1024]), np.arange(1024)])
def test_garbled_or_short_record_fails(record):
    with pytest.raises(MeasureError):
        linearity.dnl_inl(record)


# CODE DENSITY
def sine_codes(amplitude=linearity.DENSITY_AMPLITUDE, centre=0.0, points=linearity.DENSITY_POINTS):
    """Codes of an ideal converter, floor(512 v) + 512 within its ends, for the code-density tone."""
    inputs, _ = linearity.density_input(1.0, points=points, amplitude=amplitude)
    return np.clip(np.floor((inputs + centre) * 512) + 512, 0, 1023).astype(np.int64)


def test_an_ideal_converter_misses_no_code():
    assert linearity.missing_codes(sine_codes()).size == 0


def test_codes_taken_out_are_counted_exactly():
    record = sine_codes()
    removed = [0, 1, 100, 511, 700, 1022, 1023]
    # Each removed code's samples go to the next code inward, as a missing code leaves its width to a neighbour
    for code in [code for code in removed if code < 512]:
        record[record == code] = code + 1
    for code in [code for code in reversed(removed) if code >= 512]:
        record[record == code] = code - 1
    assert linearity.missing_codes(record).tolist() == removed


@pytest.mark.parametrize("amplitude, centre", [(0.95, 0.0), (0.998, 0.0), (1.02, 0.03), (1.02, -0.03)])
def test_a_sine_that_does_not_pass_both_ends_is_caught(amplitude, centre):
    with pytest.raises(MeasureError, match="end transitions"):
        linearity.missing_codes(sine_codes(amplitude, centre))


def test_a_short_record_is_caught():
    with pytest.raises(MeasureError, match="hits each"):
        linearity.missing_codes(sine_codes(points=4096))


@pytest.mark.parametrize("record", [None, [], ["code"] * 4, np.array([[1, 2], [3, 4]]), np.array([0.5, 1.5, 2.5]),
                                    np.array([0, 3, 1024]), np.array([-1, 0, 5]), np.array([0, 1, 2, 3, 4])])
def test_a_missing_or_garbled_density_record_fails(record):
    with pytest.raises(MeasureError):
        linearity.missing_codes(record)


def test_a_density_record_with_a_gap_fails():
    record = sine_codes().astype(float)
    record[7] = np.nan
    with pytest.raises(MeasureError, match="whole code"):
        linearity.missing_codes(record)
