"""Loop gain and phase margin of the residue amplifier from Tian probe data.

The loop bench breaks each loop with a series voltage source and a shunt
current source and runs one ac analysis for each. This module combines the
two runs into the return ratio, finds its unity-gain frequency and phase
margin in every configuration, and prints the worst case. It also prints the
transconductance of the fast CMFB path.
"""

import math
import os
import sys

import numpy as np

CONFIGS = ("amplify", "transfer", "unity", "reset")
LOOPS = ("dm", "cm")

# common-mode loop with the outputs a full residue apart, in the configurations that hold one
SWING_CONFIGS = ("amplify_swing", "transfer_swing")


def configs(loop):
    """The configurations that the bench probes in a loop."""
    return CONFIGS + SWING_CONFIGS if loop == "cm" else CONFIGS


class LoopError(Exception):
    pass


def read_probe(path):
    """Read one wrdata file: a frequency column and complex vector pairs."""
    if not os.path.isfile(path):
        raise LoopError(f"missing probe file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise LoopError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise LoopError(f"{path} has an unexpected header")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise LoopError(f"{path} holds a value that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise LoopError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds nan or inf")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path} has frequencies out of order")
    vectors = {}
    for col in range(1, len(header), 2):
        if header[col] != header[col + 1]:
            raise LoopError(f"{path} column {header[col]} is not complex")
        vectors[header[col]] = data[:, col] + 1j * data[:, col + 1]
    return freq, vectors


def tian(v_volt, i_volt, v_curr, i_curr):
    """Return ratio from the voltage-injection and current-injection runs.

    v and i are the voltage at the amplifier side of the break and the current
    through the series source towards the rest of the loop, for a unit series
    source (volt run) and a unit current into the amplifier side (curr run).
    """
    d = 2 * (i_volt * v_curr - v_volt * i_curr) + v_volt + i_curr
    return -1 / (1 - 1 / d)


def margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The gain must be above one and near zero phase at the lowest frequency
    (negative feedback). The first downward crossing of one is used.
    """
    mag = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if mag[0] <= 1:
        raise LoopError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain starts at {phase[0]:.0f} deg, not negative feedback")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below one")
    k = below[0]
    lm0, lm1 = math.log(mag[k - 1]), math.log(mag[k])
    frac = lm0 / (lm0 - lm1)
    lf = math.log(freq[k - 1]) + frac * (math.log(freq[k]) - math.log(freq[k - 1]))
    ph = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return math.exp(lf), 180.0 + ph


def loop_figures(directory):
    """Per-configuration unity-gain frequency and phase margin of each loop."""
    result = {}
    for loop in LOOPS:
        freq_v, volt = read_probe(os.path.join(directory, f"loop_{loop}_volt.txt"))
        freq_c, curr = read_probe(os.path.join(directory, f"loop_{loop}_curr.txt"))
        if len(freq_v) != len(freq_c) or np.any(np.abs(freq_v / freq_c - 1) > 1e-6):
            raise LoopError(f"{loop} runs have different frequencies")
        for config in configs(loop):
            names = (f"v_{config}", f"i_{config}")
            for name in names:
                if name not in volt or name not in curr:
                    raise LoopError(f"{loop} data lacks {name}")
            gain = tian(volt[names[0]], volt[names[1]], curr[names[0]], curr[names[1]])
            result[(loop, config)] = margin(freq_v, gain)
    return result


def fast_transconductance(directory):
    """Fast CMFB path transconductance of each side, in siemens.

    This is the drop of each side's fast PMOS source current per volt of rise
    in the sensed output level, at the lowest frequency: the source's gm times
    the move of its gate vpf over the move of the sensed level. It comes out
    negative when the path feeds back with the wrong sign.
    """
    freq, vectors = read_probe(os.path.join(directory, "loop_fast.txt"))
    for name in ("v_sense", "v_vpf", "gm_p", "gm_n"):
        if name not in vectors:
            raise LoopError(f"fast-path data lacks {name}")
    sense = vectors["v_sense"][0]
    if abs(sense) == 0:
        raise LoopError("fast-path data has no sensed-level move")
    ratio = (vectors["v_vpf"][0] / sense).real
    result = {}
    for side in ("p", "n"):
        gm = vectors[f"gm_{side}"][0].real
        if not gm > 0:
            raise LoopError(f"fast-path source gm of side {side} is not positive")
        result[side] = gm * ratio
    return result


def summary(result):
    """The figures printed for the bench: worst margins and the bandwidth ratio.

    cm_pm_deg is taken with the outputs balanced, and cm_pm_swing_deg with them a full residue apart.
    """
    dm_pm = min(result[("dm", c)][1] for c in CONFIGS)
    cm_pm = min(result[("cm", c)][1] for c in CONFIGS)
    ratio = min(result[("cm", c)][0] / result[("dm", c)][0] for c in CONFIGS)
    figures = {"dm_pm_deg": dm_pm, "cm_pm_deg": cm_pm, "cm_over_dm_ugf": ratio}
    figures["cm_pm_swing_deg"] = min(result[("cm", c)][1] for c in SWING_CONFIGS)
    return figures


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = loop_figures(directory)
        figures = summary(result)
        fast = fast_transconductance(directory)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    figures["fast_gm_us"] = 1e6 * min(fast.values())
    for (loop, config), (ugf, pm) in sorted(result.items()):
        print(f"{loop}_ugf_{config}_mhz = {ugf / 1e6:.4g}")
        print(f"{loop}_pm_{config}_deg = {pm:.4g}")
    for side, gm in sorted(fast.items()):
        print(f"fast_gm_{side}_us = {1e6 * gm:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
