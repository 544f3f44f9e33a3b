#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402
import top  # noqa: E402

PERIOD = 100e-9
RAMP_START = 44                      # first ramp conversion; the calibration leaves conversion 43 as the first valid one
RAMP = np.linspace(-0.95, 0.95, 12) + 0.0137   # off round voltages and off every threshold
OVER_RANGE = 1.063                   # beyond full scale: must give 1023
UNDER_RANGE = -1.063                 # must give 0
LATENCY = 3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    levels = list(RAMP) + [OVER_RANGE, UNDER_RANGE]
    stop = (RAMP_START + len(levels) + LATENCY + 1) * PERIOD + 0.5 * PERIOD
    bench = top.Bench(folder, supply)
    bench.held_input([(RAMP_START + index, level) for index, level in enumerate(levels)])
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

    # POWER
    # The window keeps to the ramp and the over-range point, as before the under-range point was added
    start, end = bench.conversion_start(RAMP_START), bench.conversion_start(RAMP_START + len(RAMP) + 1)
    power = convert.average_power(columns["time"], [columns[name] for name in top.PIN_CURRENTS],
                                  [supply, *top.REFERENCE_VOLTS], start, end)
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (convert.MeasureError, subprocess.CalledProcessError) as error:
        print(f"cal_ramp: {error}", file=sys.stderr)
        sys.exit(1)
