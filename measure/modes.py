"""Mode-change figures of a channel run: clock-0 transfer, calibration DAC step, gate order."""

import os
import sys

from measure.codes import crossings, level_at, value_at
from measure.fit import MeasureError
from measure.wrdata import read_columns, report

# switch gates that close on a rising level, and those that close on a falling one
CLOSE_HIGH = ["tv", "tx", "bi", "bt", "bso", "bfo", "dnp", "dnn", "dz", "bfc", "hv", "hx", "xo"]
CLOSE_LOW = ["dpp_b", "dpn_b"]

# the output is read this long before phi2e falls, clear of the opening switches
READ_AHEAD = 0.5e-9


def sample_clocks(columns, vdd):
    """(phi1 fall ending the sampling, is a calibration frame, input in V, clock length) of every frame."""
    times = columns["time"]
    rises, falls = crossings(times, columns["samp"], vdd / 2)
    pulses = [(rise, min(fall for fall in falls if fall > rise)) for rise in rises if any(fall > rise for fall in falls)]
    if not pulses:
        raise MeasureError("no sample clock found")
    _, phase_falls = crossings(times, columns["p1"], vdd / 2)
    clocks = []
    for rise, fall in pulses:
        width = fall - rise
        near = [moment for moment in phase_falls if abs(moment - fall) < width / 4]
        if not near:
            raise MeasureError(f"no phi1 fall near the end of sampling at {fall:.4g} s")
        calibrating = bool(level_at(times, columns["cal"], (rise + fall) / 2, vdd))
        volts = value_at(times, columns["inp_source"], fall) - value_at(times, columns["inn_source"], fall)
        clocks.append((min(near, key=lambda moment: abs(moment - fall)), calibrating, volts, width))
    return clocks


def output_at_phase_ends(columns, vdd, start, count):
    """Differential output just before each of the first count phi2e falls after start."""
    times = columns["time"]
    _, ends = crossings(times, columns["p2e"], vdd / 2)
    ends = [moment for moment in ends if moment > start][:count]
    if len(ends) < count:
        raise MeasureError(f"fewer than {count} phi2 ends follow {start:.4g} s")
    return [value_at(times, columns["vop"], end - READ_AHEAD) - value_at(times, columns["von"], end - READ_AHEAD)
            for end in ends], ends


def first_closing(columns, vdd, start, stop):
    times = columns["time"]
    moments = []
    for name in CLOSE_HIGH + CLOSE_LOW:
        rises, falls = crossings(times, columns[name], vdd / 2)
        moments += [moment for moment in (rises if name in CLOSE_HIGH else falls) if start <= moment <= stop]
    return min(moments) if moments else None


def mode_figures(columns, vdd):
    needed = ["time", "samp", "cal", "p1", "p2e", "vop", "von", "vrefp", "vrefn", "inp_source", "inn_source"]
    if missing := [name for name in needed + CLOSE_HIGH + CLOSE_LOW if name not in columns]:
        raise MeasureError(f"the run wrote no column {', '.join(missing)}")
    clocks = sample_clocks(columns, vdd)

    # clock 0 phi2: Cs and Cf in feedback give back the sampled input
    transfer = []
    for phase_fall, calibrating, volts, _ in clocks:
        if not calibrating:
            (output,), _ = output_at_phase_ends(columns, vdd, phase_fall, 1)
            transfer.append(abs(output - volts))
    if not transfer:
        raise MeasureError("no normal frame to read the clock-0 transfer from")

    # first calibration pair: the two forced r1 differ by one DAC step
    pair = [phase_fall for phase_fall, calibrating, *_ in clocks if calibrating][:2]
    if len(pair) < 2:
        raise MeasureError(f"{len(pair)} calibration frames found, a pair is needed")
    residues, steps = [], []
    for phase_fall in pair:
        outputs, ends = output_at_phase_ends(columns, vdd, phase_fall, 2)
        residues.append(outputs[1])
        moment = ends[1] - READ_AHEAD
        steps.append(value_at(columns["time"], columns["vrefp"], moment) - value_at(columns["time"], columns["vrefn"], moment))
    step_error = abs(residues[0] - residues[1]) - sum(steps) / 2

    # no switch may close before phi1 has ended
    delays = []
    for phase_fall, _, _, width in clocks:
        closing = first_closing(columns, vdd, phase_fall - width / 5, phase_fall + width / 5)
        if closing is None:
            raise MeasureError(f"no switch closes within a fifth of a clock of the phi1 fall at {phase_fall:.4g} s")
        delays.append(closing - phase_fall)

    return {
        "transfer_error_mv": 1000 * max(transfer),
        "cal_step_error_mv": 1000 * abs(step_error),
        "mode_delay_ns": 1e9 * min(delays),
    }


def main():
    return report("modes", lambda folder, vdd: mode_figures(read_columns(os.path.join(folder, "modes.txt")), vdd))


if __name__ == "__main__":
    sys.exit(main())
