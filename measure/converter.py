"""Whole-converter bench: the transistor deck beside the model's codes for the same eight inputs."""

import os
import subprocess
import sys
import threading

from measure.adc_dc import CONVERSIONS, all_figures
from measure.fit import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "adc_dc.sp")

# the same settings as every other deck of the project
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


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


def compose(header, netlist):
    """The converter deck on signoff's models, corner and cells."""
    lines = inline(DECK)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [".end", ""])


def run_deck(folder, header, netlist):
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(compose(header, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(SPICEINIT) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def model_codes(header, netlist, folder, inputs, found):
    """The model's codes on parameters from the same corner's block simulations."""
    try:
        from model.blocks import measure, save
        from model.converter import dc_codes

        parameters = measure(header, netlist, folder)
        save(parameters, os.path.join(folder, "parameters.json"))
        found["codes"] = dc_codes(parameters, inputs, pairs=1)
    except Exception as error:
        found["error"] = f"{type(error).__name__}: {error}"


def code_error(model, transistor):
    """Largest |model - transistor| code over the inputs."""
    if len(model) != CONVERSIONS or len(transistor) != CONVERSIONS:
        raise MeasureError(f"{len(model)} model and {len(transistor)} transistor codes, {CONVERSIONS} expected")
    return max(abs(a - b) for a, b in zip(model, transistor))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"adc_dc: no signoff setting {error}", file=sys.stderr)
        return 1

    # The block simulations are short and run beside the converter deck.
    step = 1.44 / (CONVERSIONS - 1)
    inputs = [-0.72 + number * step for number in range(CONVERSIONS)]
    found = {}
    ngspice = run_deck(folder, header, netlist)
    blocks = os.path.join(folder, "blocks")
    os.makedirs(blocks, exist_ok=True)
    model = threading.Thread(target=model_codes, args=(header, netlist, blocks, inputs, found))
    model.start()
    model.join()
    status = ngspice.wait()

    try:
        if status != 0:
            raise MeasureError(f"ngspice exited with {status}, see run.log")
        result = all_figures(folder, vdd)
    except MeasureError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    if "error" in found:
        print(f"adc_dc: the model gave no codes: {found['error']}", file=sys.stderr)
        return 1
    transistor = [result[f"code{number}"] for number in range(1, CONVERSIONS + 1)]
    try:
        error = code_error(found["codes"], transistor)
    except MeasureError as problem:
        print(f"adc_dc: {problem}", file=sys.stderr)
        return 1
    for number, code in enumerate(found["codes"], 1):
        print(f"model_code{number} = {code}")
    print(f"code_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
