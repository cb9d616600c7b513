"""Loop bench on the simulated core, with the fast PMOS sources found by their nets."""

import os
import sys

from measure import loop
from measure.deck import ROOT, signoff_paths
from measure.fit import MeasureError
from measure.netlist import flatten, listed, mosfets, total
from measure.probed import run

DECK = os.path.join(ROOT, "benches", "loop.sp")
OUTPUTS = ["loop_dm_volt.txt", "loop_dm_curr.txt", "loop_cm_volt.txt", "loop_cm_curr.txt", "loop_fast.txt"]

# core of the amplify configuration, common mode
INSTANCE = "xa_ca"

# XM7 and XM8 of the OTA half
FAST_SOURCES = {"FAST_GM_P": "xamp_fold_p", "FAST_GM_N": "xamp_fold_n"}


def fast_sources(netlist):
    """{placeholder: devices} of the fast PMOS sources in the core of the netlist."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}")
    devices = flatten(text, "ota_core")
    found = {}
    for word, fold in FAST_SOURCES.items():
        found[word] = mosfets(devices, "sky130_fd_pr__pfet_01v8", gate="vpf", channel=(fold, "vdd"))
        if not found[word]:
            raise MeasureError(f"ota_core has no pfet_01v8 from {fold} to vdd with its gate on vpf")
    return found


def main():
    try:
        folder, header, netlist = signoff_paths()
        for name in OUTPUTS:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        found = fast_sources(netlist)
        for word, devices in found.items():
            print(f"{word.lower()} sums {len(devices)} devices: {listed(devices)}")
        run("loop", DECK, {word: total(INSTANCE, devices, "gm") for word, devices in found.items()},
            folder, header, netlist)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()
    return loop.main()


if __name__ == "__main__":
    sys.exit(main())
