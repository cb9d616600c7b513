"""Loop bench on the simulated core, with the fast PMOS sources found by their nets."""

import os
import sys

from measure import loop
from measure.deck import ROOT, signoff_paths
from measure.fit import MeasureError
from measure.netlist import found_in, listed, total
from measure.probed import run

DECK = os.path.join(ROOT, "benches", "loop.sp")
OUTPUTS = ["loop_dm_volt.txt", "loop_dm_curr.txt", "loop_cm_volt.txt", "loop_cm_curr.txt", "loop_fast.txt"]

# core of the amplify configuration, common mode
INSTANCE = "xa_ca"

# XM7 and XM8 of the OTA half
FAST_SOURCES = {
    "FAST_GM_P": ("sky130_fd_pr__pfet_01v8", "vpf", ("xamp_fold_p", "vdd")),
    "FAST_GM_N": ("sky130_fd_pr__pfet_01v8", "vpf", ("xamp_fold_n", "vdd")),
}


def fast_sources(netlist):
    """{placeholder: devices} of the fast PMOS sources in the core of the netlist."""
    return found_in(netlist, FAST_SOURCES)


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
