#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import convert  # noqa: E402
import model_parameters  # noqa: E402
import top  # noqa: E402
from model import digital, parameters, pipeline  # noqa: E402

PERIOD = 100e-9
RAMP_START = 44                      # first ramp conversion; the calibration leaves conversion 43 as the first valid one
RAMP = np.linspace(-0.95, 0.95, 12) + 0.0137   # off round voltages and off every threshold
OVER_RANGE = 1.063                   # beyond full scale: must give 1023
UNDER_RANGE = -1.063                 # must give 0
LATENCY = 3
MODEL_CORNERS = ("tt",)               # the model's agreement is judged at tt alone, which keeps the long runs short
THRESHOLDS = (-0.625, -0.375, -0.125, 0.125, 0.375, 0.625)
BESIDE = np.linspace(-0.1113, 0.1087, 12)   # --beside: more points about each stage-1 threshold, for the step fit


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    beside = [threshold + offset for threshold in THRESHOLDS for offset in BESIDE] if "--beside" in sys.argv else []
    levels = list(RAMP) + [OVER_RANGE, UNDER_RANGE] + beside
    stop = (RAMP_START + len(levels) + LATENCY + 1) * PERIOD + 0.5 * PERIOD
    bench = top.Bench(folder, supply)
    bench.held_input([(RAMP_START + index, level) for index, level in enumerate(levels)])
    bench.probes = ([f"v(xip.d{stage}_{bit})" for stage in range(1, 5) for bit in range(6)]
                    + [f"v(xip.f{bit})" for bit in range(3)] + [f"v(w_rdata{bit})" for bit in range(13)]
                    + ["v(xip.cal_en)"])
    columns = bench.run("cal_ramp", stop)

    # CODES
    times = [bench.code_time(RAMP_START + index) for index in range(len(levels))]
    for when in times:
        if convert.logic_at(columns["time"], columns["code_valid"], when, supply) != 1:
            raise convert.MeasureError(f"CODE_VALID is low at {when * 1e9:.1f} ns, where a ramp code is read")
    codes = [convert.code_at(columns, when, supply) for when in times]
    error, slope, offset = convert.fit_error(RAMP, codes[:len(RAMP)])
    print("codes: " + " ".join(map(str, codes)))
    print(f"fit_error_lsb = {error:.4f}")
    print(f"gain_lsb_per_v = {slope:.3f}")
    print(f"overrange_code = {codes[len(RAMP)]}")
    print(f"underrange_code = {codes[len(RAMP) + 1]}")

    # STEP
    # The measured step is the mean of the 12 step measurements of the forced conversions, before the
    # rounding to a whole LSB. W_ADDR stays 0, so the port reads W0 = -3 S in quarter LSB once it is stored.
    forced = [index for index in range(RAMP_START)
              if convert.logic_at(columns["time"], columns["xip.cal_en"], bench.sample_time(index) - 2e-9, supply)]
    back_ends = [back_end(columns, bench, index, supply) for index in forced]
    measured = sum(-value if slot.minus else value
                   for value, slot in zip(back_ends, digital.calibration_slots())) / digital.STEP_MEASUREMENTS
    end = columns["time"][-1]
    stored = -convert.weight_value([convert.logic_at(columns["time"], columns[f"w_rdata{bit}"], end, supply)
                                    for bit in range(13)]) / 12
    if len(forced) != digital.FORCED_SLOTS or digital.step_weights(back_ends)[0] != 4 * stored:
        raise convert.MeasureError(f"{len(forced)} forced conversions whose step does not give the stored {stored} LSB")

    # The step that the conversions take, from the codes and stage-1 levels of the points inside full scale,
    # less any at an end code, where the clamp and not the step sets the code
    fitted = [index for index in range(len(levels))
              if (index < len(RAMP) or index >= len(RAMP) + 2) and 0 < codes[index] < 1023]
    stage1 = [sum(convert.logic_at(columns["time"], columns[f"xip.d1_{bit}"], bench.decision_time(RAMP_START + index, 1),
                                   supply) for bit in range(6)) for index in fitted]
    excess, gain, middle, sigma = convert.step_excess([levels[index] for index in fitted], [codes[index] for index in fitted],
                                               stage1)
    print("forced back-end values: " + " ".join(map(str, back_ends)))
    print("stage-1 levels: " + " ".join(map(str, stage1)))
    print(f"measured_step_lsb = {measured:.3f}")
    print(f"stored_step_lsb = {stored:.2f}")
    print(f"conversion_step_lsb = {stored - excess:.3f}")
    print(f"step_excess_lsb = {measured - stored + excess:.3f}")
    print(f"step_fit_sigma_lsb = {sigma:.3f}")
    print(f"gain_error_pct = {100 * (gain / 512 - 1):.3f}")
    print(f"offset_lsb = {middle - 511.5:.3f}")

    # MODEL
    if os.environ["SIGNOFF_CORNER"] in MODEL_CORNERS:
        model_codes = model_ramp(folder)
        print("model codes: " + " ".join(map(str, model_codes)))
        difference = np.asarray(codes[:len(RAMP)]) - model_codes
        print(f"model_rms_lsb = {np.sqrt(np.mean(difference ** 2)):.4f}")

    # POWER
    # The window keeps to the ramp and the over-range point, as before the under-range point was added
    start, end = bench.conversion_start(RAMP_START), bench.conversion_start(RAMP_START + len(RAMP) + 1)
    power = convert.average_power(columns["time"], [columns[name] for name in top.PIN_CURRENTS],
                                  [supply, *top.REFERENCE_VOLTS], start, end)
    print(f"power_mw = {power * 1e3:.4f}")


def back_end(columns, bench, index, supply):
    """32 D2 + 8 D3 + 2 D4 + F of conversion index, from the comparators of each stage while they hold it."""
    def ones(stage, count):
        name = f"xip.f{{}}" if stage == 5 else f"xip.d{stage}_{{}}"
        return sum(convert.logic_at(columns["time"], columns[name.format(bit)], bench.decision_time(index, stage), supply)
                   for bit in range(count))
    return digital.back_end(ones(2, 6), ones(3, 6), ones(4, 6), ones(5, 3))


def model_ramp(folder):
    """The model's codes for the ramp, with parameters from block simulations at this corner, calibrated as the
    transistors were. The transient has no noise, so neither has the model here."""
    work = folder / "model"
    work.mkdir(exist_ok=True)
    measured = parameters.check(model_parameters.measure(work, os.environ["SIGNOFF_HEADER"],
                                                         os.environ["SIGNOFF_NETLIST"]))
    for stage in [measured["stage1"], *measured["stages"]]:
        stage["noise_v_rms"] = {"ktc": 0.0, "amplifier": 0.0}
    return pipeline.calibrated_codes(measured, RAMP, 0.0)


if __name__ == "__main__":
    try:
        main()
    except (convert.MeasureError, subprocess.CalledProcessError, parameters.ParameterError,
            digital.CalibrationError, model_parameters.MeasureError) as error:
        print(f"cal_ramp: {error}", file=sys.stderr)
        sys.exit(1)
