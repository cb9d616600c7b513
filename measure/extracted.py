"""One subcircuit of a flat extracted netlist, every line accounted for."""

import dataclasses
import os
import re

from measure.fit import MeasureError
from measure.netlist import logical_lines

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    capacitors: list = dataclasses.field(default_factory=list)
    devices: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict


def number(word):
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise MeasureError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def read(text, cell):
    """The subcircuit cell of text, in lower case; any line that this reader does not know is an error."""
    found, inside = None, False
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first == ".subckt":
            if inside or len(words) < 2:
                raise MeasureError(f"unexpected line: {line}")
            inside = True
            if words[1] == cell:
                found = Subcircuit(cell, words[2:])
        elif first == ".ends":
            if not inside:
                raise MeasureError(f".ends outside a subcircuit: {line}")
            inside = False
        elif first in (".global", ".include"):
            continue
        elif not inside:
            raise MeasureError(f"unparsed line outside any subcircuit: {line}")
        elif found is None:
            continue
        elif first[0] == "c":
            found.capacitors.append(_capacitor(words, line))
        elif first[0] == "r" and len(words) >= 4:
            continue
        elif first[0] == "x":
            found.devices.append(_device(words, line))
        else:
            raise MeasureError(f"unparsed line in {cell}: {line}")
    if inside:
        raise MeasureError("the netlist ends inside a subcircuit")
    if found is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return found


def _capacitor(words, line):
    if len(words) != 4:
        raise MeasureError(f"unparsed capacitor: {line}")
    try:
        farads = number(words[3])
    except MeasureError:
        raise MeasureError(f"unparsed capacitor: {line}") from None
    return words[1], words[2], farads


def _device(words, line):
    plain = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1 + len(plain):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MeasureError(f"unparsed device: {line}")
        values[key] = value
    if len(plain) < 2 or len(plain) + 1 + len(values) != len(words):
        raise MeasureError(f"unparsed device: {line}")
    return Device(words[0], plain[:-1], plain[-1], values)


def from_signoff(cell):
    """The cell as signoff gives it to a command bench."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    return read(text, cell)
