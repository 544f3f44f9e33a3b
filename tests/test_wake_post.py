import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = [f"code{bit}" for bit in range(10)] + ["code_valid", "cal_done", "i(vivdd)", "i(virefp)", "i(virefn)", "i(vivcm)"]
T = 100e-9


def write_record(folder, code_of_cycle, valid_of_cycle, cycles=77, ladder=0.0):
    """A record like the wake deck's: outputs change on each falling edge (100 ns + k T) and hold for a period."""
    times = []
    for cycle in range(cycles):
        edge = 100e-9 + cycle * T
        times += [edge + 0.5e-9, edge + T - 0.5e-9]
    time = np.array(sorted(times + [2.62e-6 - 1e-13, 2.62e-6 + 1e-13, 4.62e-6 - 1e-13, 4.62e-6 + 1e-13]))
    columns = []
    for name in NAMES:
        values = []
        for when in time:
            cycle = int((when - 100e-9) // T)
            if name.startswith("code") and name[4:].isdigit():
                values.append(1.8 * ((code_of_cycle(cycle) >> int(name[4:])) & 1))
            elif name == "code_valid":
                values.append(1.8 * valid_of_cycle(cycle))
            elif name == "cal_done":
                values.append(1.8)
            elif name == "i(vivdd)":
                values.append(2e-6 if 2.62e-6 < when < 4.62e-6 else 4e-3)
            elif name == "i(virefp)":
                values.append(ladder)
            elif name == "i(virefn)":
                values.append(-ladder)
            else:
                values.append(0.0)
        columns.append(values)
    table = np.column_stack([item for values in columns for item in (time, np.array(values))])
    np.savetxt(folder / "wake.data", table)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "benches/wake_post.py")], env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


def asleep(cycle):
    return 25 <= cycle < 45


def test_stale_code_through_power_down(tmp_path):
    # The code holds 600 through the sleep; it is valid again 14 cycles after release.
    write_record(tmp_path, lambda cycle: 600, lambda cycle: int(cycle >= 10 and not asleep(cycle) and not 45 <= cycle < 59))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["presleep_code"] == pytest.approx(600)
    assert figures["wake_time_us"] == pytest.approx(6.0 - 4.62, abs=1e-4)   # edge of cycle 59 after the 4.62 us release
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-3)


def test_late_drift_and_ladder_current(tmp_path):
    def drifting(cycle):
        return {59: 603, 60: 600, 61: 605}.get(cycle, 600)

    write_record(tmp_path, drifting, lambda cycle: int(cycle >= 10 and not asleep(cycle) and not 45 <= cycle < 59),
                 ladder=250e-6)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["wake_time_us"] == pytest.approx(6.3 - 4.62, abs=1e-4)
    assert figures["pd_current_ua"] == pytest.approx(502.0, rel=1e-3)


def test_never_settling_run_gives_no_wake_time(tmp_path):
    write_record(tmp_path, lambda cycle: 600 if cycle < 25 else 606,
                 lambda cycle: int(cycle >= 10 and not asleep(cycle) and not 45 <= cycle < 59))
    code, figures, output = run_post(tmp_path)
    assert "wake_time_us" not in figures
    assert "no wake time" in output


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wake.data").write_text("0 1 2\nnot numbers\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and not figures
    (tmp_path / "wake.data").unlink()
    assert run_post(tmp_path)[0] != 0
