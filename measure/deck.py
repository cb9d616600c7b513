"""Project decks run by the project's own commands on the models, corner and cells that signoff gives."""

import os
import subprocess

from measure.fit import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the settings that signoff gives every deck
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def signoff_paths():
    """The run folder, header and cell netlist of a command bench's run."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"no signoff setting {error}")


def inline(path):
    """Lines of a deck with its .include files written out and $ROOT filled in."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    result = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            result += inline(os.path.join(os.path.dirname(path), words[1].replace("$ROOT", ROOT)))
        else:
            result.append(line.replace("$ROOT", ROOT))
    return result


def compose(deck, header, netlist):
    """A deck of the project with signoff's header and cells after its title line."""
    lines = inline(deck)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [".end", ""])


def start(name, deck, header, netlist, folder):
    """Write NAME.sp and the settings into folder and start ngspice on it, its output in NAME.log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(compose(deck, header, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
