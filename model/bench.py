"""Model bench: block simulations at signoff's corner and sample, then the converter's SNDR, DNL and INL."""

import os
import sys
import time

import numpy as np

from measure.deck import signoff_paths
from measure.fit import MeasureError
from model import arithmetic, metrics
from model.blocks import measure, save
from model.converter import (SAMPLE_RATE, calibrate, convert, cycle_gain, input_noise, inverse_beta,
                             stage_from)
from model.stage import REFERENCE

CAL_PAIRS = 16
MODEL_SEED = 20261226

# -1 dBFS sine near fs/5, coherent: 819 periods in 4096 conversions
SINE_LENGTH = 4096
SINE_CYCLES = 819
SINE_AMPLITUDE = REFERENCE * 10 ** (-1 / 20)

# The ramp runs 80 mV past each end of the range, with 32 conversions a code. The specification takes DNL
# and INL with the offset excluded, and the summing node's offset, added in every cycle, moves the
# converter by up to about 45 mV over the eight ss_hot samples, so at 40 mV past the ends the ramp missed
# the first codes of one sample. It is converted without noise, so that its histogram is the static
# transfer of the calibrated converter. With noise, 32 conversions a code scatter each code's hits by
# 0.08 LSB rms.
RAMP_SPAN = REFERENCE + 0.08
RAMP_PER_CODE = 32


def sine_record(stage, frame_weights, rng):
    times = np.arange(SINE_LENGTH) / SAMPLE_RATE
    omega = 2 * np.pi * SINE_CYCLES / SINE_LENGTH * SAMPLE_RATE
    phase = 0.3
    inputs = SINE_AMPLITUDE * np.sin(omega * times + phase)
    slopes = SINE_AMPLITUDE * omega * np.cos(omega * times + phase)
    return convert(stage, inputs, frame_weights, slopes, rng)


def ramp_record(stage, frame_weights):
    count = int(2 * RAMP_SPAN / (2 * REFERENCE / metrics.CODES) * RAMP_PER_CODE)
    return convert(stage, np.linspace(-RAMP_SPAN, RAMP_SPAN, count), frame_weights)


def static_gain(staircase):
    """Open-loop gain of the OTA within 0.5 V of mid swing, from the slope of the error at the end of a clock.

    Returns the gain's magnitude in dB and its sign. A finite gain makes the settled error fall as the output
    rises (sign +1). Where the error rises with the output (sign -1), the closed loop amplifies by more than the
    ideal charge transfer, as a loop whose gain has the other sign would.
    """
    near = np.abs(staircase.final) <= 0.5
    slope = np.polyfit(staircase.final[near], staircase.final_error[near], 1)[0]
    if slope == 0:
        raise MeasureError("the settled error does not move with the output, so the gain is not resolved")
    return float(20 * np.log10(inverse_beta(staircase) / abs(slope))), (1 if slope < 0 else -1)


def figures(parameters, seed):
    stage = stage_from(parameters)
    rng = np.random.default_rng([MODEL_SEED, seed])
    radix_code, frame_weights = calibrate(stage, CAL_PAIRS, rng)
    sine = sine_record(stage, frame_weights, rng)
    ramp = ramp_record(stage, frame_weights)
    staircase = parameters.staircase.kept()
    full = np.abs(staircase.final) <= REFERENCE + 0.01
    settle_step = np.argmin(np.abs(staircase.step - REFERENCE))
    capacitors = parameters.capacitors
    gain_db, gain_sign = static_gain(staircase)
    return {
        "sndr_db": metrics.sndr_db(sine, SINE_CYCLES),
        "dnl_lsb": metrics.worst(metrics.dnl(ramp)),
        "inl_lsb": metrics.worst(metrics.inl(ramp)),
        "epsilon": radix_code / 2 ** arithmetic.RADIX_BITS,
        "epsilon_stage": 1 - cycle_gain(stage) / 2,
        "radix_code": radix_code,
        "noise_estimate_v2": input_noise(stage),
        "amp_noise_estimate_v2": parameters.amp_noise_v2,
        "transfer_noise_estimate_v2": parameters.transfer_noise_v2,
        "amp_noise_other_estimate_v2": parameters.noise_totals["amplify"] - parameters.amp_noise_v2,
        "transfer_noise_other_estimate_v2": parameters.noise_totals["transfer"] - parameters.transfer_noise_v2,
        "cs_over_cf_p": capacitors["cs_p"] / capacitors["cf_p"],
        "cs_over_cf_n": capacitors["cs_n"] / capacitors["cf_n"],
        "cs_ff": (capacitors["cs_p"] + capacitors["cs_n"]) * 0.5e15,
        "amp_gain_db": gain_db,
        "amp_gain_sign": gain_sign,
        "inverse_beta": inverse_beta(staircase),
        "summing_offset_mv": staircase.summing_reset * 1e3,
        "settle_error_mv": abs(staircase.error[settle_step] - staircase.final_error[settle_step]) * 1e3,
        "settle_step_v": staircase.step[settle_step],
        "common_mode_mv": float(np.max(np.abs(staircase.common[full]))) * 1e3,
        "staircase_refused": parameters.staircase.refused,
        "offset_up_norm_mv": stage.offsets.up_norm * 1e3,
        "offset_dn_norm_mv": stage.offsets.dn_norm * 1e3,
        "offset_up_zero_mv": stage.offsets.up_zero * 1e3,
        "offset_up_plus_mv": stage.offsets.up_plus * 1e3,
        "offset_up_minus_mv": stage.offsets.up_minus * 1e3,
    }


def main():
    try:
        folder, header, netlist = signoff_paths()
        seed = int(os.environ["SIGNOFF_SEED"])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model: no signoff setting {error}", file=sys.stderr)
        return 1

    begin = time.monotonic()
    try:
        parameters = measure(header, netlist, os.path.join(folder, "blocks"))
        save(parameters, os.path.join(folder, "parameters.json"))
        result = figures(parameters, seed)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("# model figures; noise figures are estimates from .noise and kT/C")
    print("# amp and transfer noise: output noise of the OTA core with its bias, which the model takes, and of")
    print("# the other devices (switches, comparators, bench resistors), which kT/C counts instead")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in parameters.seconds.items():
        print(f"{name}_seconds = {seconds:.1f}")
    print(f"block_seconds = {sum(parameters.seconds.values()):.1f}")
    print(f"model_seconds = {time.monotonic() - begin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
