"""Figures of the whole-converter DC bench: codes of eight DC inputs, their fit error, supply power, mode changes."""

import os
import sys

from measure.codes import normal_frames, radix_code
from measure.fit import MeasureError, best_fit_error
from measure.modes import mode_figures
from measure.power import average_power_uw
from measure.wrdata import read_columns, report

CONVERSIONS = 8


def figures(columns, vdd):
    frames = normal_frames(columns, vdd)
    if len(frames) < CONVERSIONS:
        raise MeasureError(f"{len(frames)} normal frames were read out, {CONVERSIONS} expected")
    frames = frames[:CONVERSIONS]
    inputs = [volts for volts, *_ in frames]
    codes = [code for _, code, *_ in frames]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError(f"the sampled inputs do not rise from frame to frame: {inputs}")
    if "vsup" not in columns:
        raise MeasureError("the run wrote no supply current i(vsup)")
    start, stop = frames[0][2], frames[-1][2] + (frames[-1][2] - frames[0][2]) / (CONVERSIONS - 1)
    drawn = [-current for current in columns["vsup"]]
    result = {
        "power_uw": average_power_uw(columns["time"], drawn, vdd, start, stop),
        "fit_error_lsb": best_fit_error(inputs, codes),
        "radix_code_transistor": radix_code(columns, vdd, [read for *_, read in frames]),
    }
    for number, (volts, code) in enumerate(zip(inputs, codes), 1):
        result[f"input{number}_mv"] = volts * 1000
        result[f"code{number}"] = code
    return result


def all_figures(folder, vdd):
    columns = read_columns(os.path.join(folder, "adc_dc.txt"))
    result = figures(columns, vdd)
    result.update(mode_figures(columns, vdd))
    return result


def main():
    return report("adc_dc", all_figures)


if __name__ == "__main__":
    sys.exit(main())
