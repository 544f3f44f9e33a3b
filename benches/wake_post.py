#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402

PERIOD = 100e-9
FIRST_FALL = 100e-9          # CODE is registered on falling CLK edges
SLEEP, RELEASE = 2.62e-6, 4.62e-6
NAMES = [f"code{bit}" for bit in range(10)] + ["code_valid", "cal_done", "i(vivdd)", "i(virefp)", "i(virefn)", "i(vivcm)"]


def samples(columns, supply):
    """(output time, valid, code) for every falling CLK edge in the record, read a quarter period later."""
    found, edge = [], FIRST_FALL
    while edge + PERIOD / 4 <= columns["time"][-1]:
        when = edge + PERIOD / 4
        valid = convert.logic_at(columns["time"], columns["code_valid"], when, supply)
        found.append((edge, valid, convert.code_at(columns, when, supply)))
        edge += PERIOD
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = convert.read_wrdata(folder / "wake.data", NAMES)
    currents = [columns[name] for name in NAMES[-4:]]
    leak = convert.pin_current_sum(columns["time"], currents, RELEASE - 0.5e-6, RELEASE)
    print(f"pd_current_ua = {leak * 1e6:.4f}")
    try:
        wake, reference = convert.wake_time(samples(columns, supply), SLEEP, RELEASE)
    except convert.NeverSettled as error:
        print(f"wake: {error}; no wake time")
        return
    print(f"presleep_code = {reference:.3f}")
    print(f"wake_time_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except convert.MeasureError as error:
        print(f"wake: {error}")
        sys.exit(1)
