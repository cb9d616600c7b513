import dataclasses

import numpy as np
import pytest

from model import arithmetic, metrics
from model.calibration_noise import spread
from model.converter import calibrate, convert, cycle_gain, input_noise
from model.stage import (REFERENCE, Curve, Offsets, Stage, amplify, decide, frame, hold, ideal_stage, resample,
                         strobe, thermal_noise)

LSB = 2 * REFERENCE / 1024


def ramp(per_code=32, span=REFERENCE + 0.04):
    return np.linspace(-span, span, int(2 * span / LSB * per_code))


# comparators

def test_decisions_at_offset_thresholds():
    offsets = Offsets(up_norm=0.03, dn_norm=-0.02)
    residues = [0.229, 0.231, 0.0, -0.219, -0.221]
    assert list(decide(residues, offsets)) == [0, 1, 0, 0, -1]


def test_second_strobe_thresholds_follow_the_last_decision():
    offsets = Offsets(up_zero=0.01, up_plus=-0.02, up_minus=0.03)
    residues = np.array([0.009, 0.011, 0.379, 0.381, -0.371, -0.369])
    last = np.array([0, 0, 1, 1, -1, -1])
    assert list(strobe(residues, last, offsets)) == [0, 1, 0, 1, 0, 1]


# stage operations

def test_amplify_of_an_ideal_stage():
    stage = Stage()
    sampled = np.array([0.3, 0.1, -0.3])
    residues = amplify(sampled, np.zeros(3), sampled, np.array([1, 0, -1]), stage)
    assert residues == pytest.approx([2 * 0.3 - 0.8, 0.2, -2 * 0.3 + 0.8])


def test_amplify_adds_level_and_step_errors_with_their_signs():
    stage = Stage(level_error=Curve((-1.0, 1.0), (1e-3, 1e-3)), step_error=Curve((0.0, 0.5), (0.0, -2e-3)))
    residue = amplify(np.array([0.1]), np.zeros(1), np.array([-0.3]), np.zeros(1, dtype=int), stage)
    # level 0.2 + 1 mV, reached from -0.3 by a step of 0.501 V
    assert residue[0] == pytest.approx(0.201 - 2e-3, abs=1e-9)


def test_amplify_turns_common_mode_differential_by_the_halves_mismatch():
    stage = Stage(gain_p=2.002, gain_n=1.998)
    residue = amplify(np.zeros(1), np.array([0.01]), np.zeros(1), np.zeros(1, dtype=int), stage)
    assert residue[0] == pytest.approx(0.004 * 0.01)


def test_hold_adds_the_summing_node():
    stage = Stage(summing=Curve((-1.0, 1.0), (-2e-3, 0.0)))
    # summing node at -1 mV near zero output
    assert hold(np.array([0.0]), stage)[0] == pytest.approx(-1e-3, abs=2e-6)


def test_thermal_noise_of_two_halves():
    # 2kT/C at 300 K and 1 pF a side
    assert thermal_noise(300, 1e-12, 1e-12) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 1e-12))


def test_input_noise_refers_each_cycle_through_the_gain():
    stage = Stage(amplifier_noise=1e-3)
    assert input_noise(stage) == pytest.approx(sum(1e-6 / 4 ** k for k in range(1, 10)))
    stage = Stage(sampling_noise=1e-3)
    assert input_noise(stage) == pytest.approx(1e-6 * (1 + sum(1 / 4 ** k for k in range(1, 9))))
    # the transfer configuration's noise joins Cs and Cf as they sample clocks 1 to 9
    stage = Stage(transfer_noise=1e-3)
    assert input_noise(stage) == pytest.approx(sum(1e-6 / 4 ** k for k in range(1, 9)))


def test_resample_adds_the_transfer_noise_to_kt_over_c():
    stage = Stage(sampling_noise=3e-4, transfer_noise=4e-4)
    sampled = resample(np.zeros(20000), stage, np.random.default_rng(1))
    assert np.std(sampled) == pytest.approx(5e-4, rel=0.02)
    assert np.all(resample(np.zeros(4), stage) == 0)


# frames and codes

def test_ideal_stage_gives_ideal_codes():
    stage = Stage()
    _, weights = calibrate(stage, 1)
    assert weights == arithmetic.nominal_weights()
    inputs = np.array([-0.9, -0.8 + LSB / 2, -LSB / 2, LSB / 2, 0.8 - LSB / 2, 0.9])
    assert list(convert(stage, inputs, weights)) == [0, 0, 511, 512, 1023, 1023]


def test_cycle_gain_of_a_known_radix():
    assert cycle_gain(ideal_stage(1e-3)) == pytest.approx(1.998)


def test_frame_forces_the_first_decision():
    decisions, _ = frame(Stage(), np.array([0.7, -0.7]), 15, forced=1)
    assert list(decisions[:, 0]) == [1, 1]


def codes_without_strobe(stage, inputs, weights):
    """The review's ten-decision code: the same sum without the second strobe's term."""
    decisions, _ = frame(stage, inputs, arithmetic.CONVERT_DECISIONS)
    total = decisions @ np.concatenate([[arithmetic.W1], weights])
    return np.clip(total >> 11, arithmetic.CODE_LOW, arithmetic.CODE_HIGH) - arithmetic.CODE_LOW


def test_second_strobe_keeps_dnl_inside_half_an_lsb():
    # design review R6: epsilon = 7e-4 and +-40 mV of comparator offset, thresholds pulled apart
    stage = ideal_stage(7e-4, offsets=Offsets(up_norm=0.04, dn_norm=-0.04, up_zero=0.04, up_plus=0.04,
                                              up_minus=0.04))
    _, weights = calibrate(stage, 16)
    with_strobe = metrics.dnl(convert(stage, ramp(), weights))
    without_strobe = metrics.dnl(codes_without_strobe(stage, ramp(), weights))
    assert metrics.worst(with_strobe) <= 0.35
    assert metrics.worst(without_strobe) > 0.5
    assert 1 + without_strobe.min() < 0.45


def test_calibration_spread_follows_the_noise():
    quiet, loud = ideal_stage(7e-4), ideal_stage(7e-4, sampling_noise=3e-4, residue_noise=3e-4)
    noiseless, estimates = spread(quiet, seeds=5)
    assert noiseless == pytest.approx(7e-4, abs=3e-5) and np.all(estimates == noiseless)
    _, estimates = spread(loud, seeds=40)
    _, louder = spread(dataclasses.replace(loud, sampling_noise=6e-4, amplifier_noise=6e-4), seeds=40)
    assert 1.5 < np.std(louder) / np.std(estimates) < 2.7
