"""Results table of the README, from the spec tables that signoff run leaves in build/signoff/NAME/spec.

Usage: python3 tools/results_table.py RUN_LABEL [BUILD_DIR]. The table replaces the lines between the
README's results markers.
"""

import csv
import os
import re
import sys
import tomllib

from datasheet_table import CM_ERROR_CONDITION, POWER_SCOPE

CONFIGURATIONS = ["adc", "review", "ota_core"]
START = "<!-- results table: written by tools/results_table.py -->"
END = "<!-- end of results table -->"
SOURCES = ("Source says where each figure comes from. ota_core is drawn, and every bench that instantiates it "
           "simulates its extracted netlist, with every other block as its schematic. The drawn core's "
           "centroid rows and its area come from the drawn GDS. Model figures come from the Python model on "
           "block simulations at the row's corner.")

EXTRACTED = "transistors, extracted core"
SCHEMATIC = "transistors, schematic"

# source of each bench's figures, and rows that differ from their bench
BENCH_SOURCES = {"adc_dc": EXTRACTED, "modes": EXTRACTED, "sampling": EXTRACTED, "settle": EXTRACTED,
                 "startup": EXTRACTED, "cm_error": EXTRACTED, "follower": EXTRACTED, "loop": EXTRACTED,
                 "tail": EXTRACTED, "ron": SCHEMATIC, "comparator": SCHEMATIC, "comparator_offset": SCHEMATIC,
                 "phases": SCHEMATIC, "drivers": SCHEMATIC, "ladder": SCHEMATIC, "model": "model",
                 "logic": "RTL in Icarus", "flow": "routed logic"}
FIGURE_SOURCES = {"adc_dc.code_error_lsb": "model against transistors",
                  "adc_dc.radix_code_error": "model against transistors"}
CORE_SOURCES = {"centroids": "drawn layout", "ota_core": "drawn layout"}
# condition that a row's figure holds under, where its row name does not give it
NOTES = {("adc", "power"): POWER_SCOPE, ("adc", "cm_error"): CM_ERROR_CONDITION}


def row_names(configuration):
    """Row name and figure by its 'about' text, which is how the spec table names a row."""
    names, files = {}, [configuration]
    while files:
        with open(files.pop(), "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            names[spec.get("about", spec["name"])] = (spec["name"], spec["figure"])
        included = data.get("include", [])
        files += [included] if isinstance(included, str) else included
    return names


def read_table(path, names):
    rows = {}
    for line in open(path):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
            continue
        about, limit, worst, unit, where, _, _, status = cells[:8]
        if about not in names:
            raise SystemExit(f"results_table: no row of the configuration is about '{about}'")
        name, figure = names[about]
        rows[name] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status,
                      "figure": figure}
    return rows


def typical_values(path):
    """Values at tt per row, one per mismatch sample where the row has samples."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["where"].split()[0].rstrip(",") == "tt":
                values.setdefault(record["row"], []).append(float(record["value"]))
    return values


def pick(values, limit):
    """The worst of the tt values: the least for a lower bound alone, else the largest in size."""
    if limit.startswith("at least") and "at most" not in limit:
        return min(values)
    return max(values, key=abs)


def source(configuration, figure):
    if configuration == "ota_core":
        return CORE_SOURCES.get(figure.split(".")[0], "extracted core")
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in BENCH_SOURCES:
        raise SystemExit(f"results_table: no source is known for the bench {bench}")
    return BENCH_SOURCES[bench]


def status(text):
    """signoff's status without its netlist words, which the Source column gives."""
    return text.replace(" on the schematic", "")


def lines(build, label):
    out = [START, "", f"From {label}. {SOURCES}", "",
           "| Configuration | Row | Limit | At tt | Worst | Where | Status | Source |",
           "|---|---|---|---|---|---|---|---|"]
    for name in CONFIGURATIONS:
        folder = os.path.join(build, "signoff", name, "spec")
        table, csv_path = os.path.join(folder, "table.md"), os.path.join(folder, "values.csv")
        if not (os.path.exists(table) and os.path.exists(csv_path)):
            raise SystemExit(f"results_table: {folder} holds no table.md and values.csv; run signoff first")
        rows = read_table(table, row_names(os.path.join("signoff", f"{name}.toml")))
        typical = typical_values(csv_path)
        for row, entry in rows.items():
            at_tt = typical.get(row)
            shown = f"{pick(at_tt, entry['limit']):.4g}" if at_tt else "not run"
            unit = f" {entry['unit']}" if entry["unit"] not in ("", "-") else ""
            note = f" ({NOTES[name, row]})" if (name, row) in NOTES else ""
            out.append(f"| {name} | {row} | {entry['limit']}{unit} | {shown} | {entry['worst']} | "
                       f"{entry['where']} | {status(entry['status'])} | {source(name, entry['figure'])}{note} |")
    return out + ["", END]


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: results_table.py RUN_LABEL [BUILD_DIR]")
    label = sys.argv[1]
    build = sys.argv[2] if len(sys.argv) > 2 else "build"
    readme = open("README.md").read()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        raise SystemExit("results_table: README.md has no results markers")
    readme = pattern.sub(lambda _: "\n".join(lines(build, label)), readme)
    open("README.md", "w").write(readme)


if __name__ == "__main__":
    main()
