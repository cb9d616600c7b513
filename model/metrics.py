"""SNDR of a coherent sine record, and DNL and INL from a ramp's code histogram."""

import math

import numpy as np

from measure.fit import MeasureError

CODES = 1024


def checked_codes(codes, least):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < least:
        raise MeasureError(f"{codes.size} codes where {least} or more are needed")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not a finite number")
    if np.any((codes < 0) | (codes > CODES - 1) | (codes != np.round(codes))):
        raise MeasureError(f"a code lies outside the integers 0 to {CODES - 1}")
    return codes


def sndr_db(codes, cycles):
    """Signal over noise and distortion of a sine that makes exactly cycles periods in the record."""
    codes = checked_codes(codes, 64)
    length = codes.size
    if not 0 < cycles < length / 2 or math.gcd(int(cycles), length) != 1:
        raise MeasureError(f"{cycles} cycles in {length} samples is no coherent record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record holds no signal or no noise, so its SNDR means nothing")
    return float(10 * np.log10(signal / rest))


def code_widths(codes, least_hits=16):
    """Width of each inner code in LSB, from the hits of a ramp that runs evenly past both ends.

    The two end codes also take the overrange and are left out, so entry 0 is code 1.
    """
    codes = checked_codes(codes, CODES * least_hits)
    hits = np.bincount(codes.astype(int), minlength=CODES)[1:-1].astype(float)
    if hits.mean() < least_hits:
        raise MeasureError(f"{hits.mean():.1f} hits a code resolve less than 1/{least_hits} LSB")
    return hits / hits.mean()


def dnl(codes, least_hits=16):
    return code_widths(codes, least_hits) - 1


def inl(codes, least_hits=16):
    """Distance of each transition from the line through the first and the last, in LSB."""
    widths = code_widths(codes, least_hits)
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    return transitions - np.arange(transitions.size)


def worst(values):
    """Largest absolute value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(np.max(np.abs(values)))
