import math

import numpy as np


class MeasureError(Exception):
    """A record that can't give the figure asked of it."""


class NeverSettled(MeasureError):
    """The circuit never did what the figure measures, in a record that is whole."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the time as 'time'.

    wrdata writes a time column before every vector; the first one is kept.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, wave))


def logic_at(time, wave, when, supply):
    """A digital output read as 0 or 1; a level between 20% and 80% of the supply is no value."""
    level = value_at(time, wave, when)
    if level < 0.2 * supply:
        return 0
    if level > 0.8 * supply:
        return 1
    raise MeasureError(f"a logic output sits at {level:.3f} V at {when:.4g} s")


def code_at(columns, when, supply, width=10):
    """The output code, offset binary, from CODE0 (LSB) to CODE9."""
    return sum(logic_at(columns["time"], columns[f"code{bit}"], when, supply) << bit for bit in range(width))


def fit_error(inputs, codes):
    """Worst distance in LSB of the codes from their least-squares straight line against the input."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError("a line fit needs three or more input and code pairs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasureError("an input or code is not finite")
    slope, offset = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise MeasureError(f"the codes fall as the input rises (slope {slope:.4g} per volt)")
    return float(np.max(np.abs(codes - (slope * inputs + offset)))), float(slope), float(offset)


def step_excess(inputs, codes, levels):
    """Stored stage-1 step less the step that the conversions take, in LSB, with the gain (LSB/V), the code at 0 V
    and the standard error of the excess, from a ramp whose stage-1 levels are known.

    A stored step larger by e than the true one adds e (D1 - 3) to every code, so the codes are fitted as
    g v + c + e (D1 - 3). The levels must span three or more values, else e and g can't be told apart.
    """
    inputs, codes, levels = (np.asarray(values, float) for values in (inputs, codes, levels))
    if not len(inputs) == len(codes) == len(levels) or len(inputs) < 5:
        raise MeasureError("a step fit needs five or more inputs, each with its code and stage-1 level")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes)) and np.all(np.isfinite(levels))):
        raise MeasureError("an input, code or level is not finite")
    if np.any((levels < 0) | (levels > 6) | (levels != np.round(levels))):
        raise MeasureError("a stage-1 level is not a whole number from 0 to 6")
    if len(np.unique(levels)) < 3:
        raise MeasureError("the ramp covers fewer than three stage-1 levels")
    design = np.column_stack([inputs, np.ones_like(inputs), levels - 3])
    (gain, middle, excess), *_ = np.linalg.lstsq(design, codes, rcond=None)
    if gain <= 0:
        raise MeasureError(f"the codes fall as the input rises (gain {gain:.4g} per volt)")
    residual = codes - design @ np.array([gain, middle, excess])
    variance = residual @ residual / (len(codes) - 3)
    sigma = math.sqrt(variance * np.linalg.inv(design.T @ design)[2, 2])
    return float(excess), float(gain), float(middle), sigma


def weight_value(bits, width=13):
    """A two's complement register read bit by bit, LSB first."""
    if len(bits) != width or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"a {width}-bit register needs {width} bits of 0 or 1, got {bits!r}")
    value = sum(bit << index for index, bit in enumerate(bits))
    return value - (1 << width) if bits[-1] else value


def average_power(time, currents, volts, start, stop):
    """Mean power in W over [start, stop] of pin currents (into the pins, A) at their pin voltages."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for current, level in zip(currents, volts):
        samples = np.interp(grid, time, current)
        total += level * np.trapezoid(samples, grid)
    power = total / (stop - start)
    if not math.isfinite(power):
        raise MeasureError("the power is not finite")
    return power


def wake_time(samples, sleep, release, window=1e-6, tolerance=2.0, history=8):
    """Time from power-down release to the first valid code that starts a run of valid codes within tolerance.

    samples holds (output time, valid, code) for every clock cycle. The reference is the mean of the last
    `history` valid codes put out before the power-down began at `sleep`. A run must hold for `window`
    seconds and lie wholly inside the record.
    """
    samples = sorted(samples)
    if not sleep < release:
        raise MeasureError("the release comes before the power-down")
    history_codes = [code for time, valid, code in samples if time < sleep and valid][-history:]
    if len(history_codes) < history:
        raise MeasureError(f"only {len(history_codes)} valid codes before the power-down, {history} needed")
    reference = float(np.mean(history_codes))
    after = [(time, valid, code) for time, valid, code in samples if time > release]
    if not after:
        raise MeasureError("no code after the release")
    for index, (time, valid, code) in enumerate(after):
        if not valid:
            continue
        if after[-1][0] < time + window:
            break
        run = [sample for sample in after[index:] if sample[0] <= time + window]
        if all(ok and abs(value - reference) <= tolerance for _, ok, value in run):
            return time - release, reference
    raise NeverSettled(f"no valid code after the release starts {window * 1e6:g} us of codes within "
                       f"{tolerance:g} LSB of the pre-sleep mean {reference:.2f}")


def pin_current_sum(time, currents, start, stop):
    """Sum of the magnitudes of each pin's mean current over [start, stop], in A.

    A current that enters one reference pin and leaves by another (a ladder left on) adds instead of cancelling.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for current in currents:
        total += abs(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))
    return float(total)


def settle_time(time, wave, event, end, reference, band=0.02):
    """Time after `event` from which the wave stays within `band` of `reference` up to `end`.

    A wave that is outside the band at `end` has not settled, and raises NeverSettled.
    """
    if not time[0] <= event < end <= time[-1]:
        raise MeasureError(f"the window {event:.4g} to {end:.4g} s lies outside the record")
    if not reference or not math.isfinite(reference):
        raise MeasureError(f"the reference {reference!r} can't bound a band")
    inside = (time >= event) & (time <= end)
    times, values = time[inside], wave[inside]
    outside = np.abs(values - reference) > band * abs(reference)
    if abs(value_at(time, wave, end) - reference) > band * abs(reference):
        raise NeverSettled(f"at {end:.4g} s the wave is {value_at(time, wave, end):.4g}, not within "
                           f"{band:.0%} of {reference:.4g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[min(last + 1, len(times) - 1)] - event)
