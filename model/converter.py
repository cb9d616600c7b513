"""The converter model: the stage on block parameters, calibration and conversion codes."""

import numpy as np

from measure.fit import MeasureError
from model import arithmetic
from model.stage import REFERENCE, Curve, Stage, amplify, frame, hold, thermal_noise

CLOCK = 2.75e6
SAMPLE_RATE = CLOCK / 11
SOURCE_RESISTANCE = 1e3
CONVERT_CYCLES = arithmetic.CONVERT_DECISIONS - 1

# A calibration frame samples the taps at VCM +- V/8, and the taps have not quite recovered from Cs and Cf
# when sampling ends. The channel bench (benches/modes.sp at tt with 0.5 pF taps, 2026-12-26) gives
# x = 0.195 V, 2.5 mV short a side. The same figure is used at every corner, because only the level of x
# depends on it and not the radix estimate (tests/test_model_calibration.py).
TAP_DROOP = 0.0025
CAL_INPUT = REFERENCE / 4 - 2 * TAP_DROOP

# Staircase levels closer than this are one level. Steps up to SMALL_STEP give the error by level, larger
# ones the error by step, unless they start or end within SATURATION_MARGIN of the swing's end. The deck
# steps the Cs bottom plates for targets of up to +-1 V at Cs/Cf = 1, so both bounds and the swing that
# the staircase shows scale with the stage's Cs/Cf.
SAME_LEVEL = 2e-3
SMALL_STEP = 0.15
SATURATION_MARGIN = 0.05


def merged(levels, values):
    """A curve through the points, with points at one level averaged."""
    order = np.argsort(levels)
    levels, values = np.asarray(levels)[order], np.asarray(values)[order]
    groups = np.concatenate([[0], np.cumsum(np.diff(levels) > SAME_LEVEL)])
    merged_levels = [float(levels[groups == g].mean()) for g in range(groups[-1] + 1)]
    merged_values = [float(values[groups == g].mean()) for g in range(groups[-1] + 1)]
    return Curve(tuple(merged_levels), tuple(merged_values))


def inverse_beta(staircase):
    """(Cs + Cf + Cp)/Cf: the settled error against the summing node's move since reset, through zero."""
    moved = staircase.summing - staircase.summing_reset
    return float(np.dot(moved, staircase.final_error) / np.dot(moved, moved))


def stage_from(parameters):
    """The stage that the block simulations describe."""
    capacitors = parameters.capacitors
    ratio_p = capacitors["cs_p"] / capacitors["cf_p"]
    ratio_n = capacitors["cs_n"] / capacitors["cf_n"]
    scale = (ratio_p + ratio_n) / 2
    swing = float(np.max(np.abs(parameters.staircase.final))) / scale
    staircase = parameters.staircase.kept()
    small = np.abs(staircase.step) <= SMALL_STEP * scale
    if np.count_nonzero(small) < 10:
        raise MeasureError(f"{np.count_nonzero(small)} small steps cannot give the error by level")
    level_error = merged(staircase.settled[small], staircase.error[small])

    start = staircase.settled - staircase.step
    large = (~small & (np.abs(start) < swing - SATURATION_MARGIN * scale)
             & (np.abs(staircase.settled) < swing - SATURATION_MARGIN * scale))
    if np.count_nonzero(large) < 6:
        raise MeasureError(f"{np.count_nonzero(large)} large steps cannot give the error by step")
    unsettled = staircase.error[large] - level_error(staircase.settled[large])
    step_error = merged(np.append(staircase.step[large], 0.0), np.append(unsettled, 0.0))

    sampling_p = capacitors["cs_p"] + capacitors["cf_p"]
    sampling_n = capacitors["cs_n"] + capacitors["cf_n"]
    return Stage(
        gain_p=1 + ratio_p,
        gain_n=1 + ratio_n,
        dac=(ratio_p + ratio_n) / 2,
        inverse_beta=inverse_beta(staircase),
        summing_reset=staircase.summing_reset,
        level_error=level_error,
        step_error=step_error,
        summing=merged(staircase.final, staircase.summing),
        common=merged(staircase.final, staircase.common),
        swing=swing,
        offsets=parameters.offsets,
        sampling_noise=thermal_noise(parameters.temperature, sampling_p, sampling_n),
        hold_noise=thermal_noise(parameters.temperature, capacitors["ch_p"], capacitors["ch_n"]),
        amplifier_noise=float(np.sqrt(parameters.amp_noise_v2)),
        transfer_noise=float(np.sqrt(parameters.transfer_noise_v2)),
        track_time=SOURCE_RESISTANCE * (sampling_p + sampling_n) / 2,
    )


def calibration_pairs(stage, count, rng=None, level=CAL_INPUT):
    """Decisions d2..d15 and b of the two frames of each of count pairs, as the logic reads them."""
    inputs = np.full(count, level)
    decisions_a, strobes_a = frame(stage, inputs, arithmetic.CAL_DECISIONS, forced=0, rng=rng)
    decisions_b, strobes_b = frame(stage, inputs, arithmetic.CAL_DECISIONS, forced=1, rng=rng)
    return [(list(decisions_a[n, 1:]), int(strobes_a[n]), list(decisions_b[n, 1:]), int(strobes_b[n]))
            for n in range(count)]


def calibrate(stage, count, rng=None, level=CAL_INPUT):
    """(E, weights W2..W10) that the logic writes after count pairs on a sampled level of x."""
    pairs = calibration_pairs(stage, count, rng, level)
    radix_code = arithmetic.radix_error([arithmetic.pair_sums(*pair) for pair in pairs])
    return radix_code, arithmetic.weights(radix_code)


def convert(stage, inputs, frame_weights, slopes=0.0, rng=None):
    """Codes of conversion frames on the inputs, whose slopes in V/s set the sampling lag."""
    decisions, strobes = frame(stage, inputs, arithmetic.CONVERT_DECISIONS, slopes, rng=rng)
    return arithmetic.codes(decisions, strobes, frame_weights)


def dc_codes(parameters, inputs_volts, pairs=1):
    """Noiseless codes for DC differential inputs after a calibration with that many pairs."""
    stage = stage_from(parameters)
    _, frame_weights = calibrate(stage, pairs)
    return [int(code) for code in convert(stage, np.asarray(inputs_volts, dtype=float), frame_weights)]


def dc_radix_code(parameters, pairs=1):
    """Noiseless E that the logic computes from the model's decisions in that many calibration pairs."""
    radix_code, _ = calibrate(stage_from(parameters), pairs)
    return radix_code


def cycle_gain(stage, level=0.1):
    """Radix of one noiseless residue cycle (amplify, then hold on CH) around mid-scale with d = 0."""
    levels = np.array([-level, level])
    residues = hold(amplify(levels, np.zeros(2), levels, np.zeros(2, dtype=int), stage), stage)
    return float((residues[1] - residues[0]) / (2 * level))


def input_noise(stage):
    """Input-referred noise power of a conversion frame, from the noise that each operation adds.

    The OTA's noise counts once in the amplify configuration and once as Cs and Cf sample the held output.
    """
    per_cycle = stage.amplifier_noise ** 2 + stage.hold_noise ** 2
    resampling = stage.sampling_noise ** 2 + stage.transfer_noise ** 2
    total = stage.sampling_noise ** 2
    for k in range(1, CONVERT_CYCLES + 1):
        resampled = resampling if k < CONVERT_CYCLES else 0.0
        total += (per_cycle + resampled) / stage.gain ** (2 * k)
    return total
