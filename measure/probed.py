"""Project decks whose device probes are written in from the netlist that signoff simulates."""

import os
import re

from measure.deck import start
from measure.fit import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector|transient op finished",
                    re.IGNORECASE | re.MULTILINE)


def fill(text, probes):
    """The deck's text with each placeholder word replaced by its ngspice expression."""
    for word, expression in probes.items():
        pattern = rf"(?<![\w.@]){re.escape(word)}(?![\w.])"
        if not re.search(pattern, text):
            raise MeasureError(f"the deck has no placeholder {word}")
        text = re.sub(pattern, lambda _: expression, text)
    return text


def run(name, deck, probes, folder, header, netlist):
    """Fill the deck's probes, run it with ngspice in folder, and return its log."""
    try:
        text = open(deck).read()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error}")
    filled = os.path.join(folder, f"{name}.bench.sp")
    with open(filled, "w") as handle:
        handle.write(fill(text, probes))
    status = start(name, filled, header, netlist, folder).wait()
    path = os.path.join(folder, f"{name}.log")
    log = open(path).read()
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {name}.sp, see {path}")
    # A failed operating point falls back to a transient one, which can leave a node unsettled.
    if found := FAILED.search(log):
        raise MeasureError(f"{name}.sp: {found.group(0).strip()}, see {path}")
    return log


def printed(log, names):
    """The last value that the log prints as 'name = number' for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE | re.IGNORECASE)
        if not values:
            raise MeasureError(f"the run printed no {name}")
        found[name] = float(values[-1])
    return found
