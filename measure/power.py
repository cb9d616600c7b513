"""Average supply power from a simulated supply current."""

import math

from measure.fit import MeasureError


def average_power_uw(times, currents, volts, start, stop):
    """Mean of volts * current over [start, stop], in uW.

    The current is the one that the supply delivers to the circuit, positive when the circuit draws power.
    ngspice reports a source's current flowing into its positive node, so callers negate i(Vsupply).
    """
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if len(times) != len(currents) or len(times) < 2:
        raise MeasureError("times and currents must be equal lists of two or more samples")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"the window {start} to {stop} is not inside the run ({times[0]} to {times[-1]})")
    if not all(math.isfinite(value) for value in (*times, *currents)):
        raise MeasureError("a time or a current is not a finite number")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                left, right = times[index - 1], times[index]
                share = 0.0 if right == left else (moment - left) / (right - left)
                return currents[index - 1] + share * (currents[index] - currents[index - 1])
        return currents[-1]

    points = [(start, at(start))] + [(t, i) for t, i in zip(times, currents) if start < t < stop] + [(stop, at(stop))]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    power = volts * charge / (stop - start) * 1e6
    if power <= 0:
        raise MeasureError(f"the circuit delivers power ({power:.3g} uW): the current's sign is wrong")
    return power
