"""Whole-converter bench: the transistor deck beside the model's codes for the same eight inputs."""

import os
import sys

from measure.adc_dc import CONVERSIONS, all_figures
from measure.deck import ROOT, signoff_paths, start
from measure.fit import MeasureError
from model.blocks import measure, save
from model.converter import dc_codes, dc_radix_code

DECK = os.path.join(ROOT, "benches", "adc_dc.sp")
INPUTS = [-0.72 + number * 1.44 / (CONVERSIONS - 1) for number in range(CONVERSIONS)]


def code_error(model, transistor):
    """Largest |model - transistor| code over the inputs."""
    if len(model) != CONVERSIONS or len(transistor) != CONVERSIONS:
        raise MeasureError(f"{len(model)} model and {len(transistor)} transistor codes, {CONVERSIONS} expected")
    return max(abs(a - b) for a, b in zip(model, transistor))


def figures(folder, header, netlist, vdd):
    # The block simulations are short and run while the converter deck does.
    ngspice = start("run", DECK, header, netlist, folder)
    try:
        blocks = os.path.join(folder, "blocks")
        os.makedirs(blocks, exist_ok=True)
        parameters = measure(header, netlist, blocks)
        save(parameters, os.path.join(blocks, "parameters.json"))
        model = dc_codes(parameters, INPUTS, pairs=1)
        model_radix = dc_radix_code(parameters, pairs=1)

        status = ngspice.wait()
        if status != 0:
            raise MeasureError(f"ngspice exited with {status}, see run.log")
        result = all_figures(folder, vdd)
    finally:
        if ngspice.poll() is None:
            ngspice.kill()

    transistor = [result[f"code{number}"] for number in range(1, CONVERSIONS + 1)]
    for number, code in enumerate(model, 1):
        result[f"model_code{number}"] = code
    result["code_error_lsb"] = code_error(model, transistor)
    # The bench reads E without its lowest bit, so the model's E loses it too.
    result["radix_code_model"] = model_radix & ~1
    result["radix_code_error"] = abs(result["radix_code_transistor"] - result["radix_code_model"])
    return result


def main():
    try:
        folder, header, netlist = signoff_paths()
        result = figures(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
