import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402

WORKING = 20e-6
RAMP_END, RELEASE = 100e-6, 108e-6


def approach(time, event, tau, final, start=0.0):
    """A first-order step from start to final at event."""
    return np.where(time < event, start, final + (start - final) * np.exp(-np.maximum(time - event, 0.0) / tau))


# SETTLING TIME
def test_settle_time_of_a_known_exponential():
    # Within 2% after ln(50) time constants
    time = np.linspace(0, 2e-6, 20001)
    wave = approach(time, 0.5e-6, 100e-9, WORKING)
    settle = convert.settle_time(time, wave, 0.5e-6, 1.5e-6, WORKING)
    assert settle == pytest.approx(100e-9 * math.log(50), rel=0.01)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 2e-6, 20001)
    wave = approach(time, 0.5e-6, 20e-9, WORKING)
    wave[(time > 0.9e-6) & (time < 0.95e-6)] = 0.9 * WORKING
    settle = convert.settle_time(time, wave, 0.5e-6, 1.5e-6, WORKING)
    assert settle == pytest.approx(0.45e-6, abs=0.2e-9)


def test_settle_time_fails_a_record_stuck_at_zero():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(convert.NeverSettled):
        convert.settle_time(time, np.zeros_like(time), 0.5e-6, 1.5e-6, WORKING)


def test_settle_time_fails_a_swapped_sign():
    time = np.linspace(0, 2e-6, 20001)
    wave = approach(time, 0.5e-6, 100e-9, -WORKING)
    with pytest.raises(convert.NeverSettled):
        convert.settle_time(time, wave, 0.5e-6, 1.5e-6, WORKING)


def test_settle_time_refuses_a_bad_reference_or_window():
    time = np.linspace(0, 2e-6, 2001)
    wave = np.full_like(time, WORKING)
    for reference in (0.0, float("nan")):
        with pytest.raises(convert.MeasureError):
            convert.settle_time(time, wave, 0.5e-6, 1.5e-6, reference)
    with pytest.raises(convert.MeasureError):
        convert.settle_time(time, wave, 0.5e-6, 3e-6, WORKING)


# POST SCRIPT
def write_records(folder, working=WORKING, ramp_tau=50e-9, release_tau=80e-9, final=WORKING):
    np.savetxt(folder / "working.data", [[0.0, working]])
    time = np.unique(np.concatenate([np.linspace(0, RAMP_END, 101), np.arange(RAMP_END, 112.5e-6, 0.5e-9)]))
    current = approach(time, RAMP_END, ramp_tau, final)
    asleep = (time >= 106e-6) & (time < RELEASE)
    current[asleep] = 0.0
    after = time >= RELEASE
    current[after] = approach(time[after], RELEASE, release_tau, final)
    supply = np.minimum(time / RAMP_END, 1.0) * 1.8
    pd = np.where(asleep, 1.8, 0.0)
    np.savetxt(folder / "startup.data", np.column_stack([time, current, time, supply, time, pd]))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches/bias_startup_post.py")], env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


def test_post_gives_the_known_settling_times(tmp_path):
    write_records(tmp_path)
    code, figures, text = run_post(tmp_path)
    assert code == 0, text
    assert figures["working_ua"] == pytest.approx(20.0)
    assert figures["ramp_settle_ns"] == pytest.approx(50 * math.log(50), rel=0.01)
    assert figures["release_settle_ns"] == pytest.approx(80 * math.log(50), rel=0.01)
    assert figures["settle_ns"] == figures["release_settle_ns"]


def test_post_gives_no_figure_for_a_record_stuck_at_zero(tmp_path):
    write_records(tmp_path, final=0.0)
    code, figures, text = run_post(tmp_path)
    assert "settle_ns" not in figures, text


@pytest.mark.parametrize("working", [5e-6, 40e-6, -WORKING])
def test_post_gives_no_figure_for_a_working_current_out_of_bounds(tmp_path, working):
    # Half, twice and the swapped sign of the design current
    write_records(tmp_path, working=working, final=working)
    code, figures, text = run_post(tmp_path)
    assert figures["working_ua"] == pytest.approx(working * 1e6)
    assert "settle_ns" not in figures, text


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    write_records(tmp_path)
    (tmp_path / "startup.data").unlink()
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and "settle_ns" not in figures

    write_records(tmp_path)
    lines = (tmp_path / "startup.data").read_text().splitlines()
    lines[len(lines) // 2] = "garbled"
    (tmp_path / "startup.data").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and "settle_ns" not in figures

    write_records(tmp_path)
    (tmp_path / "working.data").write_text("0 2e-05\n1e-9 2e-05\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and "settle_ns" not in figures

    (tmp_path / "working.data").unlink()
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and "settle_ns" not in figures
