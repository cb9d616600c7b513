"""Block simulations that give the converter model its parameters."""

import json
import os
import re
import time
from dataclasses import dataclass, field, replace

import numpy as np

from measure.deck import ROOT, start
from measure.fit import MeasureError
from measure.wrdata import read_columns
from model.stage import Offsets

BENCHES = os.path.join(ROOT, "benches")

# The OTA has 165 ns of phi1 to settle a residue step.
SETTLE_TIME = 165e-9
# static values are read this long before the next step
END_MARGIN = 2e-9

# The walk starts once the common mode at the last two clock ends of the hold agrees to COMMON_SETTLED. A
# point whose common mode moves by more than COMMON_MOVING from the clock end before is left out.
COMMON_SETTLED = 0.5e-3
COMMON_MOVING = 5e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Staircase:
    """Residue steps of the amplify configuration: one entry a step, in V."""
    settled: np.ndarray      # output at the end of the amplify window
    step: np.ndarray         # settled output less the output before the step
    error: np.ndarray        # settled output less the ideal charge transfer
    final: np.ndarray        # output just before the next step
    final_error: np.ndarray  # final output less the ideal charge transfer
    summing: np.ndarray      # summing-node difference just before the next step
    common: np.ndarray       # output common mode less VCM just before the next step
    summing_reset: float     # summing-node difference before the first step
    steady: np.ndarray = None  # False where the common mode still moved from the clock end before

    def __post_init__(self):
        if self.steady is None:
            self.steady = np.ones(np.size(self.settled), dtype=bool)
        self.steady = np.asarray(self.steady, dtype=bool)

    @property
    def refused(self):
        return int(np.count_nonzero(~self.steady))

    def kept(self):
        """The points whose common mode had settled."""
        arrays = {name: value[self.steady] for name, value in vars(self).items()
                  if isinstance(value, np.ndarray) and name != "steady"}
        return replace(self, **arrays, steady=None)


@dataclass
class Parameters:
    """What the block simulations gave, in SI units."""
    corner: str
    temperature: float
    capacitors: dict
    staircase: Staircase
    amp_noise_v2: float          # output noise of the OTA core and its bias, amplify configuration
    transfer_noise_v2: float     # the same in the transfer configuration, where Cs and Cf sample the output
    offsets: Offsets
    seconds: dict = field(default_factory=dict)
    noise_totals: dict = field(default_factory=dict)    # output noise of every device, by configuration


def run_deck(name, deck, header, netlist, folder, outputs=()):
    """Run one deck with ngspice in folder; its log, or MeasureError when ngspice fails.

    The files that the deck writes are removed first, so that a run that stops early leaves none behind.
    """
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    status = start(name, deck, header, netlist, folder).wait()
    log_path = os.path.join(folder, f"{name}.log")
    log = open(log_path).read()
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {name}.sp, see {log_path}")
    if errors := [line for line in log.split("\n") if re.match(r"\s*error", line, re.IGNORECASE)]:
        raise MeasureError(f"{name}.sp: {errors[0].strip()}")
    return log


def figures(log, names, deck):
    """The values that a log prints as 'name = number' for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if not values:
            raise MeasureError(f"{deck} printed no {name}")
        found[name] = float(values[-1])
        if not np.isfinite(found[name]):
            raise MeasureError(f"{deck} printed {name} = {values[-1]}")
    return found


def header_value(header, keyword):
    """A value that signoff's header sets, such as .temp."""
    try:
        text = open(header).read()
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}")
    match = re.search(rf"^\.{keyword}\s+({NUMBER})", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{header} sets no .{keyword}")
    return float(match.group(1))


def corner_name(header):
    """The corner and sample that signoff names in the header's first line."""
    try:
        first = open(header).readline()
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}")
    return first.strip().lstrip("*").strip() or "unnamed"


# MIM values that the capacitor deck and the amplify deck print for one instance of the cell
MIM_NAMES = {"bench_cs_p": "cs_p_mim", "bench_cf_p": "cf_p_mim", "bench_cs_n": "cs_n_mim", "bench_cf_n": "cf_n_mim"}


def capacitors(header, netlist, folder):
    log = run_deck("model_capacitors", os.path.join(BENCHES, "model_capacitors.sp"), header, netlist, folder)
    values = figures(log, ["cs_p", "cf_p", "cs_n", "cf_n", "ch_p", "ch_n"] + list(MIM_NAMES.values()),
                     "model_capacitors.sp")
    if not all(0 < value < 1e-9 for value in values.values()):
        raise MeasureError(f"model_capacitors.sp gave capacitors that no MDAC has: {values}")
    return values


def staircase_of(columns, schedule, ratio):
    """The staircase's steps from the amplify deck's columns and its schedule of hold and steps."""
    needed = ["time", "output", "summing", "common", "bottom"]
    if missing := [name for name in needed if name not in columns]:
        raise MeasureError(f"the amplify run wrote no column {', '.join(missing)}")
    data = {name: np.asarray(columns[name], dtype=float) for name in needed}
    if not all(np.all(np.isfinite(values)) for values in data.values()):
        raise MeasureError("a value of the amplify run is not a finite number")
    time = data["time"]
    start, hold, count = schedule["step_start"], schedule["step_hold"], int(round(schedule["step_count"]))
    hold_start, hold_count = schedule["hold_start"], int(round(schedule["hold_count"]))
    if count < 8 or hold <= SETTLE_TIME + END_MARGIN:
        raise MeasureError(f"the amplify schedule of {count} steps every {hold:.3g} s measures nothing")
    if hold_count < 2 or abs(hold_start + hold_count * hold - start) > END_MARGIN:
        raise MeasureError(f"the amplify schedule holds {hold_count} clocks from {hold_start:.4g} s, "
                           f"which do not end where the steps start ({start:.4g} s)")
    if time[-1] < start + count * hold - END_MARGIN:
        raise MeasureError(f"the amplify run stops at {time[-1]:.4g} s, before its last step ends")

    def at(name, moment):
        return float(np.interp(moment, time, data[name]))

    reference = start - END_MARGIN
    moved = at("common", reference) - at("common", reference - hold)
    if abs(moved) > COMMON_SETTLED:
        raise MeasureError(f"the common mode still moves by {moved * 1e3:.3g} mV at the end of the hold")
    output_reset, bottom_reset = at("output", reference), at("bottom", reference)

    def ideal(moment):
        return output_reset - ratio * (at("bottom", moment) - bottom_reset)

    rows = []
    kept = []
    before, common_before = output_reset, at("common", reference)
    for number in range(count):
        edge = start + number * hold
        settle, end = edge + SETTLE_TIME, edge + hold - END_MARGIN
        settled, final, common = at("output", settle), at("output", end), at("common", end)
        rows.append((settled, settled - before, settled - ideal(settle), final, final - ideal(end),
                     at("summing", end), common))
        kept.append(abs(common - common_before) <= COMMON_MOVING)
        before, common_before = final, common
    return Staircase(*np.array(rows).T, summing_reset=at("summing", reference), steady=np.array(kept))


def amplifier(header, netlist, folder, capacitor_values):
    """The staircase, on the cell instance whose capacitors the capacitor deck measured."""
    log = run_deck("model_amplify", os.path.join(BENCHES, "model_amplify.sp"), header, netlist, folder,
                   outputs=["amplify.txt"])
    schedule = figures(log, ["hold_start", "hold_count", "step_start", "step_hold", "step_count"],
                       "model_amplify.sp")
    bench = figures(log, list(MIM_NAMES), "model_amplify.sp")
    for name, measured in MIM_NAMES.items():
        if abs(bench[name] / capacitor_values[measured] - 1) > 1e-9:
            raise MeasureError(f"the amplify deck's cell has {name} = {bench[name]:.6g} F where the capacitor "
                               f"deck's has {capacitor_values[measured]:.6g} F, so they are not one instance")
    ratio = (bench["bench_cs_p"] / bench["bench_cf_p"] + bench["bench_cs_n"] / bench["bench_cf_n"]) / 2
    return staircase_of(read_columns(os.path.join(folder, "amplify.txt")), schedule, ratio)


def integrated_noise(columns, low=1e3):
    """Output noise power in V^2 from low upward: the total, and the part of the OTA core and its bias.

    The columns are spectra in V/sqrt(Hz): onoise_spectrum, and the one that ngspice writes for each noise
    source of each device when the analysis gives a summary at every point, such as
    onoise.m.xota.x3.msky130_fd_pr__nfet_01v8.id. A column whose name begins another's is the device's own
    sum and is left out, so that every source counts once. The sources must add up to the total.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"the noise run wrote no column {name}")
    frequency = np.asarray(columns["frequency"], dtype=float)
    density = np.asarray(columns["onoise_spectrum"], dtype=float)
    if frequency.size < 10 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum is short, negative or not a number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum's frequencies do not rise")

    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    sums = {name[:end] for name in names for end, letter in enumerate(name) if letter in "._"}
    sources = [name for name in names if name not in sums]
    if not sources:
        raise MeasureError("the noise run wrote no noise source of a device")
    power = {name: np.asarray(columns[name], dtype=float) ** 2 for name in sources}
    if any(values.shape != frequency.shape or not np.all(np.isfinite(values)) for values in power.values()):
        raise MeasureError("a noise source's spectrum is short or not a number")
    summed = sum(power.values())
    if not np.allclose(summed, density ** 2, rtol=1e-3, atol=0):
        worst = float(np.max(np.abs(summed / np.maximum(density ** 2, 1e-300) - 1)))
        raise MeasureError(f"the noise sources add up to the total only within {worst:.3g}")

    def instance(name):
        device = name[len("onoise") + 1:].split(".")
        return device[1] if len(device) > 2 else ""

    amplifier = sum(values for name, values in power.items() if instance(name) in AMPLIFIER_INSTANCES)
    if np.isscalar(amplifier):
        raise MeasureError(f"the noise run wrote no source of {' or '.join(AMPLIFIER_INSTANCES)}")
    keep = frequency >= low
    return (float(np.trapezoid(density[keep] ** 2, frequency[keep])),
            float(np.trapezoid(amplifier[keep], frequency[keep])))


# noise sources of the OTA core and its bias, by instance in the noise deck
AMPLIFIER_INSTANCES = ("xota", "xbias")
NOISE_CONFIGURATIONS = ("amplify", "transfer")
# The noise deck's DC path may hold a summing node this far from its output, in V.
SUMMING_DROP = 0.1


def amplifier_noise(header, netlist, folder):
    """(total, OTA core's) output noise in V^2 of the MDAC's amplify and transfer configurations."""
    outputs = [f"{configuration}_noise.txt" for configuration in NOISE_CONFIGURATIONS]
    log = run_deck("model_noise", os.path.join(BENCHES, "model_noise.sp"), header, netlist, folder,
                   outputs=outputs)
    levels = figures(log, [f"{configuration}_summing_mv" for configuration in NOISE_CONFIGURATIONS],
                     "model_noise.sp")
    if any(abs(level) > SUMMING_DROP * 1e3 for level in levels.values()):
        raise MeasureError(f"model_noise.sp holds the summing nodes away from the outputs: {levels}")

    result = {}
    for configuration, output in zip(NOISE_CONFIGURATIONS, outputs):
        path = os.path.join(folder, output)
        # wrdata writes the frequency twice, as the scale and as a vector of the plot
        try:
            with open(path) as handle:
                names = handle.readline().lower().split()
            values = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read {path}: {error}")
        if values.shape[1] != len(names):
            raise MeasureError(f"{path} has {values.shape[1]} columns for {len(names)} names")
        result[configuration] = integrated_noise({name: values[:, index] for index, name in enumerate(names)})
    return result


OFFSET_NAMES = {"up_norm": "offset_up_norm_mv", "dn_norm": "offset_dn_norm_mv", "up_zero": "offset_up_zero_mv",
                "up_plus": "offset_up_plus_mv", "up_minus": "offset_up_minus_mv"}


def comparator_offsets(header, netlist, folder):
    """Trip-point offsets from the project's comparator offset bench, in V."""
    log = run_deck("comparator_offset", os.path.join(BENCHES, "comparator_offset.sp"), header, netlist, folder)
    values = figures(log, list(OFFSET_NAMES.values()), "comparator_offset.sp")
    return Offsets(**{key: values[name] / 1000 for key, name in OFFSET_NAMES.items()})


def measure(header, netlist, folder):
    """Parameters of the converter model from block simulations on signoff's header and cells."""
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    seconds = {}

    def timed(name, function):
        begin = time.monotonic()
        result = function(header, netlist, folder)
        seconds[name] = time.monotonic() - begin
        return result

    capacitor_values = timed("capacitors", capacitors)
    staircase = timed("amplify", lambda *paths: amplifier(*paths, capacitor_values))
    noise = timed("noise", amplifier_noise)
    offsets = timed("comparator", comparator_offsets)
    return Parameters(corner=corner_name(header), temperature=header_value(header, "temp") + 273.15,
                      capacitors=capacitor_values, staircase=staircase, amp_noise_v2=noise["amplify"][1],
                      transfer_noise_v2=noise["transfer"][1], offsets=offsets, seconds=seconds,
                      noise_totals={configuration: total for configuration, (total, _) in noise.items()})


def save(parameters, path):
    """Parameters as JSON, for studies that reuse one corner's block simulations."""
    staircase = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                 for name, value in vars(parameters.staircase).items()}
    record = {"corner": parameters.corner, "temperature": parameters.temperature,
              "capacitors": parameters.capacitors, "staircase": staircase,
              "amp_noise_v2": parameters.amp_noise_v2, "transfer_noise_v2": parameters.transfer_noise_v2,
              "noise_totals": parameters.noise_totals, "offsets": vars(parameters.offsets),
              "seconds": parameters.seconds}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def load(path):
    try:
        record = json.load(open(path))
        staircase = Staircase(**{name: (np.asarray(value) if isinstance(value, list) else value)
                                 for name, value in record["staircase"].items()})
        return Parameters(corner=record["corner"], temperature=record["temperature"],
                          capacitors=record["capacitors"], staircase=staircase,
                          amp_noise_v2=record["amp_noise_v2"], transfer_noise_v2=record["transfer_noise_v2"],
                          noise_totals=record["noise_totals"], offsets=Offsets(**record["offsets"]),
                          seconds=record.get("seconds", {}))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read model parameters from {path}: {error}")
