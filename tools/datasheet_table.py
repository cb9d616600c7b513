"""Electrical table of doc/datasheet.rst, from the values that signoff run leaves in build/signoff/NAME/spec.

Usage: python3 tools/datasheet_table.py RUN_LABEL [BUILD_DIR]. The table replaces the lines between the
datasheet's table markers, and this script is its generator.
"""

import csv
import os
import statistics
import sys

DATASHEET = "doc/datasheet.rst"
START = ".. electrical table: written by tools/datasheet_table.py"
END = ".. end of electrical table"

EXTRACTED = "schematic blocks, extracted amplifier core"

# conditions that the README's results table repeats
POWER_SCOPE = "analog blocks only, logic not included"
CM_ERROR_CONDITION = "DC, differential output at −0.8, 0 and +0.8 V"

# configuration, row, parameter, condition, unit, source
ROWS = [
    ("adc", "power", "Supply power", f"250 kS/s, 1.8 V, 27 C, {POWER_SCOPE}", "µW",
     "transistors: " + EXTRACTED),
    ("adc", "dc_fit", "DC linearity", "eight inputs over ±0.72 V, largest distance from the best-fit line", "LSB",
     "transistors: " + EXTRACTED),
    ("adc", "model_agreement", "Model against transistors", "largest code difference, same eight inputs",
     "LSB", "model and transistors"),
    ("adc", "radix_agreement", "Model radix code against transistors",
     "difference of the one-pair radix code E, same run", "codes", "model and transistors"),
    ("adc", "model_sndr", "SNDR", "−1 dBFS at 50 kHz, 16-pair calibration, 8 mismatch samples", "dB",
     "model on block simulations"),
    ("adc", "model_dnl", "DNL", "largest absolute, 8 mismatch samples", "LSB", "model on block simulations"),
    ("adc", "model_inl", "INL", "largest absolute, 8 mismatch samples", "LSB", "model on block simulations"),
    ("adc", "settling", "Residue settling error", "0.8 V step, 160 ns", "mV", "extracted amplifier core"),
    ("adc", "dm_phase_margin", "Differential-loop phase margin", "worst of four switch configurations", "deg",
     "extracted amplifier core"),
    ("adc", "cm_phase_margin", "Common-mode-loop phase margin", "both CMFB paths closed", "deg",
     "extracted amplifier core"),
    ("review", "cm_phase_margin_swing", "Common-mode-loop phase margin at full swing",
     "outputs at 1.3 and 0.5 V, amplify and transfer", "deg", "extracted amplifier core"),
    ("adc", "cm_error", "Output common-mode error",
     f"{CM_ERROR_CONDITION}, largest of the three, 8 mismatch samples", "mV",
     "extracted amplifier core"),
    ("adc", "startup", "Start-up", "VDD or EN rising to output common mode within 15 mV", "µs",
     "extracted amplifier core"),
    ("adc", "logic_setup_slack", "Logic setup slack", "worst of the flow's slow and fast corners, 5 % derate",
     "ns", "routed logic on sky130hd"),
    ("adc", "logic_hold_slack", "Logic hold slack", "worst of the flow's slow and fast corners, 5 % derate",
     "ns", "routed logic on sky130hd"),
]

# rows that run once, at no corner of the converter
NO_CORNERS = {"logic_setup_slack", "logic_hold_slack"}


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def read_values(build, configuration):
    path = os.path.join(build, "signoff", configuration, "spec", "values.csv")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table_lines(build):
    tables = {}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Condition", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Corners", "     - Source"]
    for configuration, row, parameter, condition, unit, source in ROWS:
        if configuration not in tables:
            tables[configuration] = read_values(build, configuration)
        entries = tables[configuration].get(row)
        if not entries:
            raise SystemExit(f"datasheet_table: the run has no value of {configuration} {row}")
        values = [value for _, value in entries]
        corners = sorted({where.split()[0].rstrip(",") for where, _ in entries}, key=corner_order)
        if row in NO_CORNERS:
            corners = ["flow"]
        typical = [value for where, value in entries if where.split()[0].rstrip(",") == "tt"]
        typ = number(statistics.mean(typical)) if typical else ""
        if len(corners) == 1 and not typical:
            typ = number(statistics.mean(values))
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {number(min(values))}", f"     - {typ}",
                  f"     - {number(max(values))}", f"     - {unit}", f"     - {', '.join(corners)}",
                  f"     - {source}"]
    return lines


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    label = sys.argv[1]
    build = sys.argv[2] if len(sys.argv) == 3 else "build"
    text = open(DATASHEET).read().split("\n")
    if START not in text or END not in text:
        sys.exit(f"datasheet_table: {DATASHEET} has no table markers")
    first, last = text.index(START), text.index(END)
    block = [START, "", f"From {label}. Typ is the tt value, or the mean of the samples where a row has one corner.",
             ""] + table_lines(build) + ["", END]
    with open(DATASHEET, "w") as handle:
        handle.write("\n".join(text[:first] + block + text[last + 1:]))


if __name__ == "__main__":
    main()
