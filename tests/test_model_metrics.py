import math

import numpy as np
import pytest

from measure.fit import MeasureError
from model import metrics

LENGTH = 4096
CYCLES = 819
AMPLITUDE = 512 * 10 ** (-1 / 20)


def quantised_sine(noise_lsb=0.0, seed=1):
    phase = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + 0.3
    levels = 512 + AMPLITUDE * np.sin(phase)
    if noise_lsb:
        levels = levels + np.random.default_rng(seed).normal(0, noise_lsb, LENGTH)
    return np.clip(np.floor(levels), 0, 1023)


def expected_sndr(noise_lsb):
    return 10 * math.log10((AMPLITUDE ** 2 / 2) / (1 / 12 + noise_lsb ** 2))


# SNDR

def test_sndr_of_an_ideal_ten_bit_sine():
    # 60.97 dB at -1 dBFS
    assert metrics.sndr_db(quantised_sine(), CYCLES) == pytest.approx(expected_sndr(0), abs=0.2)


def test_sndr_with_added_noise_of_known_power():
    # 1 LSB rms of noise beside the quantiser's 1/12 LSB^2 gives 49.8 dB
    assert metrics.sndr_db(quantised_sine(1.0), CYCLES) == pytest.approx(expected_sndr(1.0), abs=0.3)
    # twice the noise costs 5.6 dB more, not 3
    assert metrics.sndr_db(quantised_sine(2.0), CYCLES) == pytest.approx(expected_sndr(2.0), abs=0.3)


def test_sndr_of_the_wrong_bin_is_low():
    assert metrics.sndr_db(quantised_sine(), CYCLES + 2) < 0


@pytest.mark.parametrize("codes, cycles", [
    (np.zeros(LENGTH), CYCLES), (quantised_sine(), 1024), (quantised_sine(), LENGTH), (quantised_sine()[:10], 3),
    (np.append(quantised_sine()[:-1], np.nan), CYCLES), (np.append(quantised_sine()[:-1], 1024), CYCLES),
    (np.append(quantised_sine()[:-1], 3.5), CYCLES)])
def test_sndr_refuses_garbage(codes, cycles):
    with pytest.raises(MeasureError):
        metrics.sndr_db(codes, cycles)


# DNL and INL from a ramp

def ramp_codes(transitions, per_code=32):
    """Codes of an even ramp through a converter whose transitions (code k starts at transitions[k-1]) are given."""
    inputs = np.linspace(-4, 1028, 1032 * per_code)
    return np.searchsorted(transitions, inputs, side="right")


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


def test_ideal_ramp_is_flat():
    codes = ramp_codes(ideal_transitions())
    assert metrics.worst(metrics.dnl(codes)) < 0.05
    assert metrics.worst(metrics.inl(codes)) < 0.05


def test_dnl_of_a_missing_code():
    # code 500 never appears, because its transition sits on the next one, and code 499 takes its inputs
    transitions = ideal_transitions()
    transitions[499] = transitions[500]
    dnl = metrics.dnl(ramp_codes(transitions))
    assert dnl[500 - 1] == pytest.approx(-1, abs=0.05)
    assert dnl[499 - 1] == pytest.approx(1, abs=0.05)
    assert metrics.worst(dnl) == pytest.approx(1, abs=0.05)


def test_inl_of_a_known_bow():
    # transitions bow by 0.8 LSB at mid-scale and not at the ends
    k = ideal_transitions()
    bow = 0.8 * 4 * (k - 1) * (1023 - k) / 1022 ** 2
    inl = metrics.inl(ramp_codes(k + bow))
    assert metrics.worst(inl) == pytest.approx(0.8, abs=0.05)
    assert inl[511] == pytest.approx(0.8, abs=0.05)
    assert metrics.worst(metrics.dnl(ramp_codes(k + bow))) < 0.06


def test_inl_ignores_gain_and_offset():
    codes = ramp_codes(3.5 + 0.97 * ideal_transitions())
    assert metrics.worst(metrics.inl(codes)) < 0.06


@pytest.mark.parametrize("codes", [np.array([]), np.zeros(100), ramp_codes(ideal_transitions(), per_code=8),
                                   np.append(ramp_codes(ideal_transitions())[:-1], -1)])
def test_histogram_refuses_garbage(codes):
    with pytest.raises(MeasureError):
        metrics.dnl(codes)


# worst picks

@pytest.mark.parametrize("values", [[0.3, -0.7, 0.5], [0.5, -0.7, 0.3], [-0.7, 0.5, 0.3]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert metrics.worst(values) == 0.7


@pytest.mark.parametrize("values", [[0.7, -0.3], [-0.3, 0.7]])
def test_worst_of_a_positive_peak(values):
    assert metrics.worst(values) == 0.7


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_worst_refuses_garbage(values):
    with pytest.raises(MeasureError):
        metrics.worst(values)
