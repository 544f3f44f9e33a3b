import numpy as np

from . import pipeline, spectrum
from .spectrum import MeasureError

CODES = 1024
DENSITY_POINTS = 32768
# The code-density tone passes each end by about 20 LSB. The model's codes sat up to 9 LSB off centre in the
# model bench of 2026-12-22 at 07:19, which would leave a tone of 1.02 of full scale under 4 LSB past one end,
# close to the 2 LSB that the measurement needs.
DENSITY_AMPLITUDE = 1.04                 # of full scale
LEAST_HITS = 16                          # expected at the centre, where a sine's codes are hit least
LEAST_OVERDRIVE_LSB = 2.0                # a peak that turns inside an end code passes its transition by under 1 LSB
END_INPUT_V = 1.063                      # held beyond each end


def dnl_inl(codes, codes_total=CODES):
    """Inner codes, and their DNL and INL in LSB, from the codes of a ramp with uniform input density.

    The lowest and highest codes of the record take whatever lies beyond them, so the inner codes are those between,
    and each one's width is its share of their hits. INL is the running sum of DNL, with its end-point line removed.
    """
    if codes is None:
        raise MeasureError("no record")
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0 or not np.issubdtype(record.dtype, np.integer):
        raise MeasureError("a one-dimensional record of integer codes is needed")
    if record.min() < 0 or record.max() >= codes_total:
        raise MeasureError(f"a code outside 0 to {codes_total - 1}")
    inner = np.arange(record.min() + 1, record.max())
    hits = np.bincount(record, minlength=codes_total)[inner].astype(float)
    if inner.size < 2 or hits.sum() < 16 * hits.size:
        raise MeasureError(f"{int(hits.sum())} inner hits are too few for {inner.size} codes")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return inner, dnl, inl


# CODE DENSITY
def missing_codes(codes, codes_total=CODES):
    """Codes from 0 to codes_total - 1 that a sine record driven beyond both ends never hits.

    Each end code of the record gathers the samples beyond its transition, a fraction p of the record, which puts
    that transition cos(pi p) of the amplitude from the sine's centre. The n codes between the ends span the rest,
    so the amplitude in LSB is A = n / (cos(pi p_low) + cos(pi p_high)), each end is overdriven by
    A (1 - cos(pi p)), and the narrowest-hit code, at the centre, expects M / (pi A) of the M samples.
    """
    record = _integer_codes(codes, codes_total)
    hits = np.bincount(record, minlength=codes_total)
    present = np.flatnonzero(hits)
    low, high = present[0], present[-1]
    inner = high - low - 1
    if inner < 2:
        raise MeasureError(f"the record holds codes {low} to {high} only")

    fraction_low, fraction_high = hits[low] / record.size, hits[high] / record.size
    span = np.cos(np.pi * fraction_low) + np.cos(np.pi * fraction_high)
    if span <= 0:
        raise MeasureError("the end codes hold more than the whole record can give them")
    amplitude = inner / span
    overdrive_low = amplitude * (1 - np.cos(np.pi * fraction_low))
    overdrive_high = amplitude * (1 - np.cos(np.pi * fraction_high))
    if min(overdrive_low, overdrive_high) < LEAST_OVERDRIVE_LSB:
        raise MeasureError(f"the sine passes the end transitions by {overdrive_low:.2f} and {overdrive_high:.2f} LSB, "
                           f"{LEAST_OVERDRIVE_LSB} needed at both ends")
    least = record.size / (np.pi * amplitude)
    if least < LEAST_HITS:
        raise MeasureError(f"{record.size} samples give the centre codes {least:.1f} hits each, {LEAST_HITS} needed")
    return np.flatnonzero(hits == 0)


def _integer_codes(codes, codes_total):
    if codes is None:
        raise MeasureError("no record")
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the record is not numbers: {error}") from None
    if record.ndim != 1 or record.size == 0:
        raise MeasureError(f"a one-dimensional record is needed, got shape {record.shape}")
    if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
        raise MeasureError("the record holds a sample that is not a whole code")
    if record.min() < 0 or record.max() >= codes_total:
        raise MeasureError(f"a code outside 0 to {codes_total - 1}")
    return record.astype(np.int64)


def density_input(vref, points=DENSITY_POINTS, sample_rate=spectrum.SAMPLE_RATE_HZ, frequency=spectrum.INPUT_HZ,
                  amplitude=DENSITY_AMPLITUDE):
    """Differential input and its slope at each sampling edge for the code-density tone, on the odd bin nearest
    the frequency, so that its samples fall on points evenly spread in phase."""
    signal_bin = spectrum.coherent_bin(points, sample_rate, frequency)
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    omega = 2 * np.pi * signal_bin * sample_rate / points
    return amplitude * vref * np.sin(phase), amplitude * vref * omega * np.cos(phase)


# FIGURES
def end_figures(parameters, seed=pipeline.NOISE_SEED):
    """Codes of the calibrated converter for held inputs beyond both ends, and its codes missing in a
    code-density test."""
    top, bottom = pipeline.calibrated_codes(parameters, np.array([END_INPUT_V, -END_INPUT_V]), 0.0, seed)
    inputs, slopes = density_input(parameters["vref_v"])
    missing = missing_codes(pipeline.calibrated_codes(parameters, inputs, slopes, seed))
    return {"code_top": int(top), "code_bottom": int(bottom), "missing_codes": int(missing.size)}
