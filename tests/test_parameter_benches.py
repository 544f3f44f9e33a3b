import json
import math
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_parameters as mp  # noqa: E402

HEADER = """* ss_cold
.param MC_MM_SWITCH={mismatch}
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=3 reltol=1e-4
.temp -20
.param vdd=1.71
"""
STATIC_LEVELS_V = (-2, -1.5, -1, -0.75, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1, 1.5, 2)


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def printed(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def deck_logs():
    """What each deck prints, with round numbers."""
    logs = {}
    caps = {}
    for unit in range(1, 9):
        caps[f"cs_p{unit}_ff"] = 50 + unit / 100
        caps[f"cs_n{unit}_ff"] = 50 - unit / 100
    for unit in (1, 2):
        caps[f"cf_p{unit}_ff"] = 50.0
        caps[f"cf_n{unit}_ff"] = 50.0
    logs["mdac1_caps"] = printed(caps)

    back = {}
    for stage in (2, 3, 4):
        for side in "pn":
            for unit in range(1, 9):
                back[f"cs_{stage}{side}{unit}_ff"] = 12.5
            for unit in (1, 2):
                back[f"cf_{stage}{side}{unit}_ff"] = 12.5
    logs["mdac2_caps"] = printed(back)

    offsets = {}
    names = [f"s{stage}c{index}" for stage in range(1, 5) for index in range(1, 7)] + ["f1", "f2", "f3"]
    for number, name in enumerate(names):
        offsets[f"offset_{name}_mv"] = 1.0
        offsets[f"threshold_{name}_mv"] = 100.0 + number
    offsets.update(offset_rms_mv=1.0, offset_max_mv=1.0, reference_v=0.9975)
    logs["comparator_offset"] = printed(offsets)

    switch = {}
    for index in range(11):
        switch[f"input_{index}_v"] = 0.4 + index / 10
        switch[f"switch_{index}_ohm"] = 80 + index
    logs["input_switch_ramp"] = printed(switch)

    for name in ("stage1_residue", "stage2_residue"):
        residue = {"amplifier_noise_v": 3e-4, "summing_parasitic_ff": 40.0}
        for index, level in enumerate(STATIC_LEVELS_V):
            residue[f"static_ideal_{index}_v"] = level
            residue[f"static_settled_{index}_v"] = 0.9998 * level
        for index, step in enumerate((-1, -0.5, 0.5, 1)):
            residue[f"step_{index}_v"] = step
            residue[f"transient_settled_{index}_v"] = step
            residue[f"error_{index}_mv"] = 0.01 * step
        logs[name] = printed(residue) + "\nsettled = 1.0\nsettled = 0.5\n"
    return logs


def figures_of(logs):
    return {name: mp.Figures(name, mp.read_figures(text), Path(f"{name}.log")) for name, text in logs.items()}


def leaves(tree, prefix=""):
    if isinstance(tree, dict):
        for key, value in tree.items():
            yield from leaves(value, f"{prefix}.{key}" if prefix else key)
    elif isinstance(tree, list) and tree and isinstance(tree[0], dict):
        for index, value in enumerate(tree):
            yield from leaves(value, f"{prefix}.{index}")
    else:
        yield prefix, tree


def check_format(parameters):
    stage_keys = {"sampling_ff", "feedback_ff", "summing_parasitic_ff", "thresholds_v", "transfer_v", "settling_v",
                  "noise_v_rms"}
    assert set(parameters["stage1"]) == stage_keys | {"tracking"}
    assert len(parameters["stages"]) == 3 and all(set(stage) == stage_keys for stage in parameters["stages"])
    for stage in [parameters["stage1"], *parameters["stages"]]:
        assert len(stage["sampling_ff"]["positive"]) == len(stage["sampling_ff"]["negative"]) == 8
        assert len(stage["feedback_ff"]["positive"]) == len(stage["feedback_ff"]["negative"]) == 2
        assert len(stage["thresholds_v"]) == 6
        assert len(stage["transfer_v"]["ideal"]) == len(stage["transfer_v"]["settled"]) == mp.STATIC_LEVELS
        assert len(stage["settling_v"]["step"]) == len(stage["settling_v"]["error"]) == 4
    assert len(parameters["flash"]["thresholds_v"]) == 3
    for path, value in leaves({key: value for key, value in parameters.items() if key not in ("corner", "sources")}):
        assert isinstance(value, list) and all(math.isfinite(item) for item in value) or math.isfinite(value), path


# ASSEMBLY
def test_every_parameter_is_filled_with_numbers_of_the_right_length():
    check_format(mp.assemble(mp.corner_of_text(HEADER.format(mismatch=1)), figures_of(deck_logs())))


def test_the_measured_tt_file_has_the_same_form():
    """tests/cases/model_parameters_tt.json is the bench's output of signoff sim at tt without mismatch, 2026-12-22
    10:28 UTC, with the reference at the pins."""
    parameters = json.loads((mp.ROOT / "tests" / "cases" / "model_parameters_tt.json").read_text())
    check_format(parameters)
    expected = mp.assemble(mp.corner_of_text(HEADER.format(mismatch=1)), figures_of(deck_logs()))
    assert set(parameters) == set(expected) and set(parameters["sources"]) == set(expected["sources"])


def test_thresholds_are_mapped_to_their_stage_in_volts():
    parameters = mp.assemble(mp.corner_of_text(HEADER.format(mismatch=1)), figures_of(deck_logs()))
    assert parameters["stage1"]["thresholds_v"][0] == pytest.approx(0.100)
    assert parameters["stages"][2]["thresholds_v"][5] == pytest.approx(0.123)
    assert parameters["flash"]["thresholds_v"] == pytest.approx([0.124, 0.125, 0.126])
    assert parameters["stage1"]["settling_v"]["error"][0] == pytest.approx(-1e-5)
    assert parameters["vref_v"] == pytest.approx(0.9975)


def test_sources_name_a_bench_for_every_parameter():
    parameters = mp.assemble(mp.corner_of_text(HEADER.format(mismatch=1)), figures_of(deck_logs()))
    sources = parameters["sources"]
    for path, _ in leaves({key: parameters[key] for key in ("stage1", "stages", "flash")}):
        covered = [key for key in sources if path == key or path.startswith(key + ".")]
        assert covered, path
    named = set(mp.DECKS)
    for text in sources.values():
        assert any(deck in text for deck in named), text


def test_ktc_of_the_stage1_array_at_27_c():
    sides = {"positive": [50.0] * 8, "negative": [50.0] * 8}
    feedback = {"positive": [50.0] * 2, "negative": [50.0] * 2}
    expected = math.sqrt(2 * mp.BOLTZMANN * 300.15 * 540e-15 / (400e-15) ** 2)
    assert mp.ktc_noise(sides, feedback, 40.0, 27.0) == pytest.approx(expected)


# HEADER
def test_header_gives_corner_sample_temperature_and_supply():
    assert mp.corner_of_text(HEADER.format(mismatch=1)) == {
        "corner": "ss_cold", "sample": 3, "temperature_c": -20.0, "vdd": 1.71}
    assert mp.corner_of_text(HEADER.format(mismatch=0))["sample"] == 0
    with pytest.raises(mp.MeasureError):
        mp.corner_of_text(HEADER.format(mismatch=1).replace(".temp -20", ""))


# FIGURES AND FAILURES
def test_a_missing_repeated_or_garbled_figure_fails():
    figures = mp.Figures("deck", mp.read_figures("a = 1\nb = 2\nb = 3\nc = 4\nc = 4\nd = nan\ne = \n"), Path("x"))
    assert figures["a"] == 1.0 and figures["c"] == 4.0
    for name in ("b", "d", "e", "f"):
        with pytest.raises(mp.MeasureError):
            figures[name]


@pytest.mark.parametrize("line", ["Error: measure  when_0  when(WHEN) : out of interval",
                                  " meas tran unit_3 find unit_ohm at=1e-9 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-14",
                                  "tran simulation(s) aborted",
                                  "error: comparator s1c1 did not trip between the two check decisions"])
def test_a_deck_that_reports_a_failure_raises(tmp_path, monkeypatch, line):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho 'error_0_mv = 0.01'\necho '{line}'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER.format(mismatch=1))
    netlist.write_text("")
    with pytest.raises(mp.MeasureError):
        mp.run("mdac1_caps", tmp_path, header, netlist)


def test_a_clean_deck_runs_and_reads_its_figures(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Warning: redefinition of .subckt inv, ignored'\necho 'error_0_mv = 0.01'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER.format(mismatch=1))
    netlist.write_text("")
    figures, seconds = mp.run("stage1_residue", tmp_path, header, netlist)
    assert figures["error_0_mv"] == pytest.approx(0.01) and seconds >= 0
    deck = (tmp_path / "stage1_residue.sp").read_text().splitlines()
    assert deck[1] == f".include {header}" and deck[2] == f".include {netlist}"
    assert f".include {mp.ROOT / 'spice' / 'stage2.spice'}" in deck
