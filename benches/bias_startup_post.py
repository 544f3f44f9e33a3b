#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402

DESIGN_CURRENT = 20e-6           # ota1's reference current
BOUNDS = (0.7, 1.3)              # working state against the design current, over the corners
RAMP_END, RELEASE = 100e-6, 108e-6
WINDOW = 4e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    working = np.loadtxt(folder / "working.data", ndmin=2)
    if working.shape != (1, 2):
        raise convert.MeasureError("working.data holds no single operating point")
    reference = float(working[0, 1])
    print(f"working_ua = {reference * 1e6:.4f}")
    if not BOUNDS[0] * DESIGN_CURRENT <= reference <= BOUNDS[1] * DESIGN_CURRENT:
        print(f"bias_startup: the working state gives {reference * 1e6:.3f} uA, outside "
              f"{BOUNDS[0] * 20:.0f} to {BOUNDS[1] * 20:.0f} uA; no settling time")
        return
    columns = convert.read_wrdata(folder / "startup.data", ["current", "vdd", "pd"])
    try:
        times = [convert.settle_time(columns["time"], columns["current"], event, event + WINDOW, reference)
                 for event in (RAMP_END, RELEASE)]
    except convert.NeverSettled as error:
        print(f"bias_startup: {error}; no settling time")
        return
    print(f"ramp_settle_ns = {times[0] * 1e9:.2f}")
    print(f"release_settle_ns = {times[1] * 1e9:.2f}")
    print(f"settle_ns = {max(times) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except convert.MeasureError as error:
        print(f"bias_startup: {error}")
        sys.exit(1)
