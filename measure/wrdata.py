"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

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
