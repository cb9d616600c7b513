"""Tail bench on the simulated core, with the tail devices found by their nets."""

import math
import os
import sys

from measure.deck import ROOT, signoff_paths
from measure.fit import MeasureError
from measure.netlist import found_in, listed, total
from measure.probed import printed, run

DECK = os.path.join(ROOT, "benches", "tail.sp")
INSTANCE = "xdut"

# controlled tail XM4 and fixed tail XM3 of the OTA half
TAIL_DEVICES = {
    "TAIL_ID": ("sky130_fd_pr__nfet_01v8_lvt", "vtc", ("xamp_tail", "vss")),
    "FIXED_ID": ("sky130_fd_pr__nfet_01v8", "ibn", ("xamp_tail", "vss")),
}
FIGURES = ["tail_ua", "fixed_ua", "cm_mv"]


def tail_devices(netlist):
    """{placeholder: devices} of the two tail devices in the core of the netlist."""
    return found_in(netlist, TAIL_DEVICES)


def main():
    try:
        folder, header, netlist = signoff_paths()
        found = tail_devices(netlist)
        for word, devices in found.items():
            print(f"{word.lower()} sums {len(devices)} devices: {listed(devices)}")
        log = run("tail", DECK, {word: total(INSTANCE, devices, "id") for word, devices in found.items()},
                  folder, header, netlist)
        values = printed(log, FIGURES)
        if not all(map(math.isfinite, values.values())) or values["tail_ua"] <= 0 or values["fixed_ua"] <= 0:
            raise MeasureError(f"the tail currents are not positive: {values}")
    except MeasureError as error:
        print(f"tail: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
