"""Spread of the radix estimate over noise seeds, for 16-pair calibrations on one corner's block parameters."""

import sys

import numpy as np

from measure.fit import MeasureError
from model import arithmetic
from model.blocks import load
from model.converter import calibrate, input_noise, stage_from

PAIRS = 16
SEEDS = 200
LIMIT = 6.6e-4


def spread(stage, seeds=SEEDS, pairs=PAIRS):
    """Noiseless estimate and the estimates of each noise seed, as epsilon."""
    scale = 2 ** arithmetic.RADIX_BITS
    noiseless = calibrate(stage, pairs)[0] / scale
    estimates = np.array([calibrate(stage, pairs, np.random.default_rng(seed))[0] / scale for seed in range(seeds)])
    return noiseless, estimates


def report(path):
    """Print the spread for one file of parameters; True when three sigma is within the target."""
    parameters = load(path)
    stage = stage_from(parameters)
    noiseless, estimates = spread(stage)
    deviation = estimates - noiseless
    sigma = float(np.std(deviation))
    within = 3 * sigma <= LIMIT
    print(f"{path} ({parameters.corner})")
    print(f"  input-referred noise estimate {input_noise(stage):.3g} V^2, noiseless epsilon {noiseless:.4e}")
    print(f"  {SEEDS} seeds of {PAIRS} pairs: mean {np.mean(estimates):.4e}, sigma {sigma:.3e}, "
          f"largest deviation {np.max(np.abs(deviation)):.3e}")
    print(f"  three sigma {3 * sigma:.3e}, {'within' if within else 'beyond'} the target of {LIMIT:.1e}")
    return within


def main(arguments):
    if not arguments:
        print("usage: python3 -m model.calibration_noise PARAMETERS.json ...", file=sys.stderr)
        return 2
    try:
        verdicts = [report(path) for path in arguments]
    except MeasureError as error:
        print(f"calibration-noise: {error}", file=sys.stderr)
        return 1
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
