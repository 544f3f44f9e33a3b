from typing import NamedTuple

import numpy as np

from . import digital

NOISE_SEED = 1103                        # every model run draws its noise from this seed
FEMTO = 1e-15


class Decisions(NamedTuple):
    """Comparator outputs of each conversion, bit i from comparator i + 1."""
    d1: np.ndarray                       # (conversions, 6)
    d2: np.ndarray
    d3: np.ndarray
    d4: np.ndarray
    f: np.ndarray                        # (conversions, 3)

    def back_ends(self):
        return digital.back_end(self.d2.sum(axis=1), self.d3.sum(axis=1), self.d4.sum(axis=1), self.f.sum(axis=1))


# CAPACITORS
def side_capacitors(stage):
    """Sampling units and summed feedback capacitance of each side, in fF."""
    sides = {}
    for side in ("positive", "negative"):
        sampling = np.asarray(stage["sampling_ff"][side], dtype=float)
        feedback = float(np.sum(stage["feedback_ff"][side]))
        sides[side] = (sampling, feedback)
    return sides


def feedback_factor(stage):
    """Cf / (Cs + Cf + Cp) in amplification, the mean of both sides."""
    parasitic = stage["summing_parasitic_ff"]
    factors = [feedback / (sampling.sum() + feedback + parasitic)
               for sampling, feedback in side_capacitors(stage).values()]
    return float(np.mean(factors))


# SAMPLING
def tracking_lag(inputs, stage):
    """Time constant of the input switch and the array, in s, for the differential input held on the array.

    The table runs against the differential input, seen by the positive side's switch. The negative side's switch
    sits at the mirrored level, so it takes the table at minus the input.
    """
    table = stage["tracking"]
    sides = side_capacitors(stage)
    positive = np.interp(inputs, table["input_v"], table["resistance_ohm"]) * sides["positive"][0].sum()
    negative = np.interp(-inputs, table["input_v"], table["resistance_ohm"]) * sides["negative"][0].sum()
    return 0.5 * (positive + negative) * FEMTO


def sampled_input(inputs, slopes, stage):
    """Input held at the end of tracking. A first-order lag is enough, since the time constant is picoseconds."""
    return inputs - tracking_lag(inputs, stage) * slopes


def input_noise(stage, count, rng):
    """kT/C and amplifier noise, referred to the stage input, one draw a conversion."""
    noise = stage["noise_v_rms"]
    return rng.normal(0.0, np.hypot(noise["ktc"], noise["amplifier"]), count)


# SUB-ADC
def sub_adc(inputs, thresholds):
    """Comparator outputs. A level exactly on a threshold gives 0."""
    return np.asarray(inputs)[:, None] > np.asarray(thresholds, dtype=float)[None, :]


def flash(inputs, parameters, shifted):
    """Flash outputs, thresholds a quarter of Vref higher where shifted (CAL_SHIFT)."""
    thresholds = np.asarray(parameters["flash"]["thresholds_v"], dtype=float)
    shift = np.where(shifted, parameters["vref_v"] / 4, 0.0)
    return inputs[:, None] > thresholds[None, :] + shift[:, None]


# MDAC
def dac_levels(bits, vref):
    """Each unit's reference in amplification: unit 1 on VREFP, unit 8 on VREFN, units 2 to 7 follow comparators
    1 to 6."""
    count = bits.shape[0]
    high = np.ones((count, 1), dtype=bool)
    return np.where(np.hstack([high, bits, ~high]), vref, -vref)


def charge_residue(sampled, levels, stage):
    """Residue of an infinite-gain amplifier, from every unit's charge on each side's own feedback capacitors.

    sampled and levels are differential, one column a unit. Each side holds half of them, the negative side with
    the opposite sign, so the differential residue is the mean of the two sides' ratios.
    """
    residue = 0.0
    for sampling, feedback in side_capacitors(stage).values():
        residue = residue + 0.5 * ((sampled - levels) @ sampling) / feedback
    return residue


# AMPLIFIER
def amplifier_input(stage):
    """The differential input that the amplifier needs to hold each residue of the transfer table.

    The table is taken with the stage's own capacitors, so the charge balance Cf out + Ctot v_in = Cf ideal gives
    v_in = beta (ideal - out) at the file's feedback factor.
    """
    table = stage["transfer_v"]
    output = np.asarray(table["settled"], dtype=float)
    return output, feedback_factor(stage) * (np.asarray(table["ideal"], dtype=float) - output)


def closed_loop(ideal, stage):
    """Static residue where the charge balance out + v_in(out) / beta = ideal holds. The table runs into the
    amplifier's clipping, and beyond it the output stays at its end value."""
    output, needed = amplifier_input(stage)
    return np.interp(ideal, output + needed / feedback_factor(stage), output)


def settle(static, stage):
    """Residue at the end of amplification. The output starts from zero after its reset in P1, so the step is the
    residue itself."""
    table = stage["settling_v"]
    return static + np.interp(static, table["step"], table["error"])


# STAGES
def mdac_stage(comparator_inputs, sampled, stage, vref, rng):
    """One 2.5-bit stage: decisions from the comparator inputs, residue from the sampled input."""
    bits = sub_adc(comparator_inputs, stage["thresholds_v"])
    held = (sampled + input_noise(stage, len(sampled), rng))[:, None]
    residue = settle(closed_loop(charge_residue(held, dac_levels(bits, vref), stage), stage), stage)
    return bits, residue


def forced_stage1(slots, parameters, rng):
    """Stage 1 under CAL_EN: every unit samples its own level, except one that samples VCM."""
    stage, vref = parameters["stage1"], parameters["vref_v"]
    bits = np.array([[(digital.therm(slot.level) >> i) & 1 for i in range(6)] for slot in slots], dtype=bool)
    levels = dac_levels(bits, vref)
    held = levels.copy()
    held[np.arange(len(slots)), [slot.unit - 1 for slot in slots]] = 0.0
    held = held + input_noise(stage, len(slots), rng)[:, None]
    residue = settle(closed_loop(charge_residue(held, levels, stage), stage), stage)
    return bits, residue


def back_stages(residue, parameters, shifted, rng):
    """Stages 2 to 4 and the flash."""
    bits = []
    for stage in parameters["stages"]:
        decided, residue = mdac_stage(residue, residue, stage, parameters["vref_v"], rng)
        bits.append(decided)
    return bits, flash(residue, parameters, shifted)


def decide(parameters, inputs, slopes, rng):
    """Decisions of every conversion of a differential input (V) with its slope at the sampling edge (V/s).

    Stage 1's comparators see the input itself, and only the array sees the switch's lag.
    """
    inputs = np.asarray(inputs, dtype=float)
    slopes = np.broadcast_to(np.asarray(slopes, dtype=float), inputs.shape)
    stage = parameters["stage1"]
    d1, residue = mdac_stage(inputs, sampled_input(inputs, slopes, stage), stage, parameters["vref_v"], rng)
    (d2, d3, d4), f = back_stages(residue, parameters, np.zeros(len(inputs), dtype=bool), rng)
    return Decisions(d1, d2, d3, d4, f)


# CALIBRATION
def forced_decisions(parameters, rng):
    """Decisions of the 24 forced conversions, in slot order."""
    slots = digital.calibration_slots()
    d1, residue = forced_stage1(slots, parameters, rng)
    (d2, d3, d4), f = back_stages(residue, parameters, np.array([slot.second_pass for slot in slots]), rng)
    return Decisions(d1, d2, d3, d4, f)


def calibrate(parameters, rng):
    """Step S in quarter LSB and the seven stored weights."""
    forced = forced_decisions(parameters, rng)
    return digital.step_weights(int(value) for value in forced.back_ends())


def codes(parameters, inputs, slopes, weights, rng):
    decisions = decide(parameters, inputs, slopes, rng)
    return digital.correct(decisions.d1.sum(axis=1), decisions.back_ends(), weights)


def calibrated_codes(parameters, inputs, slopes=0.0, seed=NOISE_SEED):
    """Codes of the converter after its own calibration, for differential inputs in V and their slopes in V/s.

    The calibration draws its noise first, from the same generator.
    """
    rng = np.random.default_rng(seed)
    step, weights = calibrate(parameters, rng)
    return codes(parameters, inputs, slopes, weights, rng)
