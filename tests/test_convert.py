import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert  # noqa: E402

T = 100e-9


# LINE FIT
def test_fit_error_known_deviation():
    inputs = np.array([0.0, 1.0, 2.0, 3.0])
    wiggle = np.array([1.0, -1.0, -1.0, 1.0])   # orthogonal to the line, so the fit stays 2 x + 3
    error, slope, offset = convert.fit_error(inputs, 2 * inputs + 3 + 0.5 * wiggle)
    assert error == pytest.approx(0.5)
    assert slope == pytest.approx(2.0) and offset == pytest.approx(3.0)
    assert convert.fit_error(inputs, 2 * inputs + 3 + 1.0 * wiggle)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_error_takes_the_worst_sign_in_either_order(order):
    inputs = np.linspace(-1, 1, 12)
    codes = 512 + 500 * inputs
    codes[3] += 0.4 * order
    codes[8] -= 1.3 * order
    error = convert.fit_error(inputs, codes)[0]
    assert 1.0 < error < 1.6


def test_fit_error_refuses_a_falling_or_garbled_record():
    inputs = np.linspace(-1, 1, 12)
    with pytest.raises(convert.MeasureError):
        convert.fit_error(inputs, 512 - 500 * inputs)
    with pytest.raises(convert.MeasureError):
        convert.fit_error(inputs, np.append(512 + 500 * inputs[:-1], np.nan))
    with pytest.raises(convert.MeasureError):
        convert.fit_error(inputs, 512 + 500 * inputs[:-1])
    with pytest.raises(convert.MeasureError):
        convert.fit_error(inputs[:2], [1, 2])


# STEP EXCESS
RAMP = np.linspace(-0.95, 0.95, 12) + 0.0137
BESIDE = np.array([threshold + offset for threshold in (-0.625, -0.375, -0.125, 0.125, 0.375, 0.625)
                   for offset in (-0.0513, 0.0487)])


def stage1_levels(inputs):
    return np.clip(np.floor((inputs + 0.875) / 0.25), 0, 6)


@pytest.mark.parametrize("excess", [2.0, -1.0, 0.5])
def test_step_excess_known_sawtooth(excess):
    inputs = np.concatenate([RAMP, BESIDE])
    levels = stage1_levels(inputs)
    codes = 512 * inputs + 511.5 + excess * (levels - 3)
    found, gain, middle, sigma = convert.step_excess(inputs, codes, levels)
    assert found == pytest.approx(excess, abs=1e-9)
    assert gain == pytest.approx(512) and middle == pytest.approx(511.5)
    assert sigma == pytest.approx(0, abs=1e-9)


def test_step_excess_through_whole_codes():
    inputs = np.concatenate([RAMP, BESIDE])
    levels = stage1_levels(inputs)
    for excess in (0.0, 2.0):
        found, _, _, sigma = convert.step_excess(inputs, np.floor(512 * inputs + 511.5 + excess * (levels - 3)), levels)
        assert found == pytest.approx(excess, abs=0.25)
        assert 0.02 < sigma < 0.3


def test_step_excess_sign_and_factor_of_two():
    inputs = np.concatenate([RAMP, BESIDE])
    levels = stage1_levels(inputs)
    one = convert.step_excess(inputs, 512 * inputs + 1.0 * (levels - 3), levels)[0]
    two = convert.step_excess(inputs, 512 * inputs + 2.0 * (levels - 3), levels)[0]
    flipped = convert.step_excess(inputs, 512 * inputs - 1.0 * (levels - 3), levels)[0]
    assert two == pytest.approx(2 * one) and flipped == pytest.approx(-one)


def test_step_excess_refuses_garbled_input():
    levels = stage1_levels(RAMP)
    codes = 512 * RAMP + 511.5
    with pytest.raises(convert.MeasureError):
        convert.step_excess(RAMP, codes[:-1], levels)
    with pytest.raises(convert.MeasureError):
        convert.step_excess(RAMP, np.append(codes[:-1], np.nan), levels)
    with pytest.raises(convert.MeasureError):
        convert.step_excess(RAMP, codes, levels + 0.5)
    with pytest.raises(convert.MeasureError):
        convert.step_excess(RAMP, codes, np.full(12, 3.0))
    with pytest.raises(convert.MeasureError):
        convert.step_excess(RAMP, 1023 - codes, levels)


def test_weight_register_reads_twos_complement():
    assert convert.weight_value([0] * 13) == 0
    assert convert.weight_value([1] + [0] * 12) == 1
    assert convert.weight_value([0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1]) == -136
    assert convert.weight_value([0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0, 0]) == 1040
    with pytest.raises(convert.MeasureError):
        convert.weight_value([0] * 12)
    with pytest.raises(convert.MeasureError):
        convert.weight_value([0] * 12 + [2])


# POWER AND PIN CURRENTS
def test_average_power_of_known_currents():
    time = np.linspace(0, 1e-6, 101)
    currents = [np.full_like(time, 2e-3), np.full_like(time, 1e-3), np.full_like(time, -1e-3)]
    power = convert.average_power(time, currents, [1.8, 1.4, 0.4], 0.2e-6, 0.8e-6)
    assert power == pytest.approx(1.8 * 2e-3 + 1.4e-3 - 0.4e-3)


def test_reference_currents_through_a_ladder_add_up():
    time = np.linspace(0, 1e-6, 11)
    ladder = 250e-6
    currents = [np.full_like(time, 2e-6), np.full_like(time, ladder), np.full_like(time, -ladder), np.zeros_like(time)]
    assert convert.pin_current_sum(time, currents, 0.5e-6, 1e-6) == pytest.approx(502e-6)


def test_windows_outside_the_record_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(convert.MeasureError):
        convert.pin_current_sum(time, [time], 0.5e-6, 2e-6)
    with pytest.raises(convert.MeasureError):
        convert.average_power(time, [time], [1.0], 0.8e-6, 0.2e-6)


# WAKE
def record(codes_after, valid_after, before=600, cycles_before=20, sleep_cycles=20):
    """Samples every cycle: converting, power-down with the stale code held, then the given codes after release."""
    samples = []
    for cycle in range(cycles_before):
        samples.append((cycle * T, 1, before))
    for cycle in range(cycles_before, cycles_before + sleep_cycles):
        samples.append((cycle * T, 0, before))
    start = cycles_before + sleep_cycles
    for offset, (code, valid) in enumerate(zip(codes_after, valid_after)):
        samples.append(((start + offset) * T + 1e-9, valid, code))
    return samples, cycles_before * T - 1e-9, start * T


def test_stale_code_through_power_down_is_not_a_wake():
    codes = [600] * 40
    valid = [0] * 17 + [1] * 23
    samples, sleep, release = record(codes, valid)
    wake, reference = convert.wake_time(samples, sleep, release)
    assert reference == pytest.approx(600)
    assert wake == pytest.approx(17 * T + 1e-9)


def test_late_drift_moves_the_wake_time():
    codes = [600] * 17 + [603, 601, 600, 600, 604] + [600] * 18
    valid = [0] * 17 + [1] * 23
    samples, sleep, release = record(codes, valid)
    wake, _ = convert.wake_time(samples, sleep, release)
    assert wake == pytest.approx(22 * T + 1e-9)


def test_a_run_that_never_settles_fails():
    codes = [600] * 17 + [603] * 23
    valid = [0] * 17 + [1] * 23
    samples, sleep, release = record(codes, valid)
    with pytest.raises(convert.NeverSettled):
        convert.wake_time(samples, sleep, release)


def test_a_run_too_short_to_show_one_microsecond_fails():
    codes = [600] * 20
    valid = [0] * 17 + [1] * 3
    samples, sleep, release = record(codes, valid)
    with pytest.raises(convert.NeverSettled):
        convert.wake_time(samples, sleep, release)


def test_wake_needs_eight_codes_before_the_sleep():
    codes = [600] * 40
    valid = [0] * 17 + [1] * 23
    samples, sleep, release = record(codes, valid, cycles_before=5)
    with pytest.raises(convert.MeasureError):
        convert.wake_time(samples, sleep, release)


# RECORDS
def test_wrdata_columns_and_garbled_files(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    columns = convert.read_wrdata(good, ["a", "b"])
    assert list(columns["b"]) == [5, 6, 7]
    bad = tmp_path / "bad.data"
    bad.write_text("0 1 0 5\n1e-9 2 oops 6\n")
    with pytest.raises(convert.MeasureError):
        convert.read_wrdata(bad, ["a", "b"])
    with pytest.raises(convert.MeasureError):
        convert.read_wrdata(good, ["a", "b", "c"])
    with pytest.raises(convert.MeasureError):
        convert.read_wrdata(tmp_path / "missing.data", ["a"])


def test_logic_levels_and_codes():
    time = np.array([0.0, 1.0])
    columns = {"time": time, **{f"code{bit}": np.full(2, 1.8 * ((613 >> bit) & 1)) for bit in range(10)}}
    assert convert.code_at(columns, 0.5, 1.8) == 613
    columns["code3"] = np.full(2, 0.9)
    with pytest.raises(convert.MeasureError):
        convert.code_at(columns, 0.5, 1.8)
