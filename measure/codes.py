"""Codes of the converter's normal frames, read from its logic levels in a transient."""

import math

from measure.fit import MeasureError

RADIX_BITS = 16


def crossings(times, values, level):
    """Times at which values rise through level, and at which they fall through it, interpolated."""
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            (rises if after >= 0 else falls).append(moment)
    return rises, falls


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"no sample at {moment:.4g} s, the run spans {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def level_at(times, values, moment, vdd):
    volts = value_at(times, values, moment)
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise MeasureError(f"a logic level reads {volts:.3g} V at {moment:.4g} s, neither 0 nor 1")
    return int(volts > vdd / 2)


def normal_frames(columns, vdd):
    """(input in V, code) of each normal frame whose code has been read out.

    A frame's sample clock is marked by samp, which the logic raises in the middle of the clock before it and
    drops in the middle of the sample clock itself, when the input has been sampled. The frame's code is on
    DOUT from the middle of the next sample clock, so it is read half a clock after the next samp pulse ends.
    """
    needed = ["time", "samp", "cal", "cal_done", "inp_source", "inn_source"] + [f"dout{bit}" for bit in range(10)]
    if missing := [name for name in needed if name not in columns]:
        raise MeasureError(f"the run wrote no column {', '.join(missing)}")
    times = columns["time"]
    if any(not math.isfinite(value) for name in needed for value in columns[name]):
        raise MeasureError("a value in the run's data is not a finite number")
    rises, falls = crossings(times, columns["samp"], vdd / 2)
    falls = [fall for fall in falls if rises and fall > rises[0]]
    pulses = list(zip(rises, falls))
    if len(pulses) < 2:
        raise MeasureError(f"{len(pulses)} sample clocks found; a code needs a frame and the next one")
    frames = []
    for (rise, fall), (next_rise, next_fall) in zip(pulses, pulses[1:]):
        middle = (rise + fall) / 2
        if level_at(times, columns["cal"], middle, vdd):
            continue
        read = next_fall + (next_fall - next_rise) / 2
        if not level_at(times, columns["cal_done"], read, vdd):
            raise MeasureError(f"the normal frame sampled at {fall:.4g} s is read while CAL_DONE is low")
        code = sum(level_at(times, columns[f"dout{bit}"], read, vdd) << bit for bit in range(10))
        volts = value_at(times, columns["inp_source"], fall) - value_at(times, columns["inn_source"], fall)
        frames.append((volts, code, rise, read))
    return frames


def radix_code(columns, vdd, moments):
    """The calibration's radix code E less its lowest bit, two's complement on radix1..radix15.

    The logic's wrapper gives E without bit 0, so the figure is E rounded down to an even number. E holds from
    CAL_DONE until the next reset, so each moment must fall where CAL_DONE is high and every read must agree.
    """
    names = [f"xadc.radix{bit}" for bit in range(1, RADIX_BITS)]
    if missing := [name for name in ["time", "cal_done"] + names if name not in columns]:
        raise MeasureError(f"the run wrote no column {', '.join(missing)}")
    if not moments:
        raise MeasureError("no moment to read E at")
    times = columns["time"]
    codes = []
    for moment in moments:
        if not level_at(times, columns["cal_done"], moment, vdd):
            raise MeasureError(f"E is read at {moment:.4g} s while CAL_DONE is low")
        word = sum(level_at(times, columns[name], moment, vdd) << bit for bit, name in enumerate(names, 1))
        codes.append(word - (1 << RADIX_BITS) if word >> (RADIX_BITS - 1) else word)
    if len(set(codes)) != 1:
        raise MeasureError(f"E changes after CAL_DONE: {codes}")
    return codes[0]
