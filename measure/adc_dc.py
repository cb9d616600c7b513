"""Figures of the whole-converter DC bench: codes of eight DC inputs, their fit error, supply power, mode changes."""

import os
import sys

from measure.codes import normal_frames
from measure.fit import MeasureError, best_fit_error
from measure.modes import mode_figures
from measure.power import average_power_uw

CONVERSIONS = 8


def read_columns(path):
    """wrdata output with vector names: one time column, then the vectors."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty")
    names = [clean(name) for name in lines[0].split()]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} values for {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers")
    return columns


def clean(name):
    name = name.lower()
    if name.startswith(("v(", "i(")) and name.endswith(")"):
        name = name[2:-1]
    return name.replace("#branch", "")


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
    }
    for number, (volts, code) in enumerate(zip(inputs, codes), 1):
        result[f"input{number}_mv"] = volts * 1000
        result[f"code{number}"] = code
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = read_columns(os.path.join(folder, "adc_dc.txt"))
        result = figures(columns, vdd)
        result.update(mode_figures(columns, vdd))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
