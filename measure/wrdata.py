"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, and the figures printed from them."""

import os
import sys

from measure.fit import MeasureError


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


def report(bench, figures_of):
    """Print the figures that figures_of(folder, vdd) gives for the run in $SIGNOFF_DIR; 1 when it fails."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures_of(folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
