import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
DECKS = ("mdac1_caps", "mdac2_caps", "comparator_offset", "input_switch_ramp", "stage1_residue", "stage2_residue")
STATIC_LEVELS = 13
SETTLING_STEPS = 4
TRACKING_LEVELS = 11
FAILURE = re.compile(r"(?mi)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*meas\S*\s.*failed!.*)$")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# DECKS

def write_deck(name, folder, header, netlist):
    """The bench's deck with the header and netlist in front, and its level files by full path."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+\.\./spice/(\S+)\s*$", lambda found: f".include {ROOT / 'spice' / found.group(1)}", body)
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def read_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            figures.setdefault(name, []).append(math.nan)
    return figures


def run(name, folder, header, netlist):
    """Runs one deck and returns its printed figures and the CPU seconds that it took."""
    deck = write_deck(name, folder, header, netlist)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    failed = FAILURE.search(text)
    if done.returncode != 0 or failed:
        reason = failed.group(1).strip() if failed else f"ngspice exited with {done.returncode}"
        raise MeasureError(f"{name}: {reason} (see {log})")
    return Figures(name, read_figures(text), log), seconds


class Figures:
    def __init__(self, deck, values, log):
        self.deck, self.values, self.log = deck, values, log

    def __getitem__(self, name):
        found = self.values.get(name)
        if not found:
            raise MeasureError(f"{self.deck}: {name} is not printed (see {self.log})")
        if len(set(found)) != 1:
            raise MeasureError(f"{self.deck}: {name} is printed {len(found)} times with different values")
        if not math.isfinite(found[0]):
            raise MeasureError(f"{self.deck}: {name} is not a number (see {self.log})")
        return found[0]

    def series(self, pattern, count, scale=1.0):
        return [scale * self[pattern.format(index)] for index in range(count)]


# HEADER

def corner_of_text(text):
    """Corner, mismatch sample, temperature and supply of a signoff header."""
    def setting(pattern, what):
        found = re.search(pattern, text, re.I | re.M)
        if not found:
            raise MeasureError(f"the header gives no {what}")
        return found.group(1)

    mismatch = int(float(setting(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", "mismatch switch")))
    first = text.lstrip().split("\n", 1)[0]
    return {
        "corner": os.environ.get("SIGNOFF_CORNER") or first.lstrip("* ").split()[0],
        "sample": int(setting(r"^\.option\b.*\bseed\s*=\s*(\d+)", "seed")) if mismatch else 0,
        "temperature_c": float(setting(r"^\.temp\s+(\S+)", "temperature")),
        "vdd": float(setting(r"^\.param\s+vdd\s*=\s*(\S+)", "supply")),
    }


def corner_of(header):
    return corner_of_text(Path(header).read_text())


# PARAMETERS

def ktc_noise(sampling_ff, feedback_ff, parasitic_ff, temperature_c):
    """Input-referred rms of the charge that the top plates keep when they open, both sides."""
    kelvin = temperature_c + 273.15
    variance = 0.0
    for side in ("positive", "negative"):
        sampled = sum(sampling_ff[side]) * 1e-15
        top = sampled + sum(feedback_ff[side]) * 1e-15 + parasitic_ff * 1e-15
        variance += BOLTZMANN * kelvin * top / sampled ** 2
    return math.sqrt(variance)


def amplifier_parameters(figures):
    steps = figures.series("step_{}_v", SETTLING_STEPS)
    errors = figures.series("error_{}_mv", SETTLING_STEPS, 1e-3)
    return {
        "summing_parasitic_ff": figures["summing_parasitic_ff"],
        "transfer_v": {"ideal": figures.series("static_ideal_{}_v", STATIC_LEVELS),
                       "settled": figures.series("static_settled_{}_v", STATIC_LEVELS)},
        "settling_v": {"step": steps, "error": errors},
    }


def thresholds(offsets, names):
    return [offsets[f"threshold_{name}_mv"] * 1e-3 for name in names]


def assemble(corner, figures):
    caps1, caps2 = figures["mdac1_caps"], figures["mdac2_caps"]
    offsets, switch = figures["comparator_offset"], figures["input_switch_ramp"]
    first, back = figures["stage1_residue"], figures["stage2_residue"]

    stage1 = {
        "sampling_ff": {"positive": [caps1[f"cs_p{unit}_ff"] for unit in range(1, 9)],
                        "negative": [caps1[f"cs_n{unit}_ff"] for unit in range(1, 9)]},
        "feedback_ff": {"positive": [caps1[f"cf_p{unit}_ff"] for unit in (1, 2)],
                        "negative": [caps1[f"cf_n{unit}_ff"] for unit in (1, 2)]},
        "thresholds_v": thresholds(offsets, [f"s1c{index}" for index in range(1, 7)]),
        **amplifier_parameters(first),
        "tracking": {"input_v": switch.series("input_{}_v", TRACKING_LEVELS),
                     "resistance_ohm": switch.series("switch_{}_ohm", TRACKING_LEVELS)},
    }
    stage1["noise_v_rms"] = {
        "ktc": ktc_noise(stage1["sampling_ff"], stage1["feedback_ff"], stage1["summing_parasitic_ff"], corner["temperature_c"]),
        "amplifier": first["amplifier_noise_v"],
    }

    stages = []
    for number in (2, 3, 4):
        stage = {
            "sampling_ff": {side: [caps2[f"cs_{number}{letter}{unit}_ff"] for unit in range(1, 9)]
                            for side, letter in (("positive", "p"), ("negative", "n"))},
            "feedback_ff": {side: [caps2[f"cf_{number}{letter}{unit}_ff"] for unit in (1, 2)]
                            for side, letter in (("positive", "p"), ("negative", "n"))},
            "thresholds_v": thresholds(offsets, [f"s{number}c{index}" for index in range(1, 7)]),
            **amplifier_parameters(back),
        }
        stage["noise_v_rms"] = {
            "ktc": ktc_noise(stage["sampling_ff"], stage["feedback_ff"], stage["summing_parasitic_ff"], corner["temperature_c"]),
            "amplifier": back["amplifier_noise_v"],
        }
        stages.append(stage)

    sources = {
        "stage1.sampling_ff": "mdac1_caps",
        "stage1.feedback_ff": "mdac1_caps",
        "stage1.summing_parasitic_ff": "stage1_residue",
        "stage1.thresholds_v": "comparator_offset",
        "stage1.transfer_v": "stage1_residue",
        "stage1.settling_v": "stage1_residue",
        "stage1.tracking": "input_switch_ramp",
        "stage1.noise_v_rms.ktc": "estimate: kT C/Cs^2 of each side from mdac1_caps and stage1_residue",
        "stage1.noise_v_rms.amplifier": "estimate: stage1_residue, .noise from 1 kHz to 10 GHz over the stage gain",
        "flash.thresholds_v": "comparator_offset",
        "vref_v": "comparator_offset, VREFP - VREFN at the pins with the ladder's current",
    }
    for index in range(3):
        prefix = f"stages.{index}"
        sources.update({
            f"{prefix}.sampling_ff": "mdac2_caps",
            f"{prefix}.feedback_ff": "mdac2_caps",
            f"{prefix}.summing_parasitic_ff": "stage2_residue",
            f"{prefix}.thresholds_v": "comparator_offset",
            f"{prefix}.transfer_v": "stage2_residue",
            f"{prefix}.settling_v": "stage2_residue",
            f"{prefix}.noise_v_rms.ktc": "estimate: kT C/Cs^2 of each side from mdac2_caps and stage2_residue",
            f"{prefix}.noise_v_rms.amplifier": "estimate: stage2_residue, .noise from 1 kHz to 10 GHz over the stage gain",
        })

    return {
        **corner,
        "vref_v": offsets["reference_v"],
        "stage1": stage1,
        "stages": stages,
        "flash": {"thresholds_v": thresholds(offsets, ["f1", "f2", "f3"])},
        "sources": sources,
    }


def run_decks(folder, header, netlist):
    """Runs every parameter deck in folder; returns their figures and CPU seconds by deck."""
    folder.mkdir(parents=True, exist_ok=True)
    figures, seconds = {}, {}
    for name in DECKS:
        figures[name], seconds[name] = run(name, folder, header, netlist)
    return figures, seconds


def measure(folder, header, netlist):
    """The model's parameters for the corner and sample of header, simulated in folder."""
    header = Path(header).resolve()
    figures, _ = run_decks(Path(folder), header, Path(netlist).resolve())
    return assemble(corner_of(header), figures)
