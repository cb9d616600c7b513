import numpy as np

from model.converter import CAL_INPUT, calibrate
from model.stage import BOLTZMANN, REFERENCE, Offsets, ideal_stage

EPSILON = 1e-3
SEEDS = 8

# kT/C of 680 fF a half at 85 C and 0.3 mV of residue noise, about what the model bench gives at ss_hot
STAGE = ideal_stage(EPSILON, offsets=Offsets(up_norm=0.010, dn_norm=-0.012),
                    sampling_noise=np.sqrt(2 * BOLTZMANN * 358.15 / 680e-15), residue_noise=3e-4)


def estimates(level):
    return [calibrate(STAGE, 16, np.random.default_rng([20261226, seed]), level)[0] for seed in range(SEEDS)]


def test_radix_estimate_does_not_follow_the_tap_droop():
    # The taps are short by 0 to 5 mV a side at the end of sampling, over the corners.
    full = estimates(REFERENCE / 4)
    drooped = estimates(REFERENCE / 4 - 2 * 0.005)
    spread = np.std(full)
    assert abs(np.mean(drooped) - np.mean(full)) < 0.1 * spread
    assert abs(np.mean(full) - EPSILON * 2 ** 20) < 2 * spread / np.sqrt(SEEDS)


def test_one_noiseless_pair_moves_by_its_resolution_alone():
    codes = [calibrate(STAGE, 1, level=REFERENCE / 4 - 2 * droop)[0] for droop in (0, 0.0025, 0.005)]
    # Fourteen residue cycles resolve E to about 2^20 / 2^14 = 64 codes.
    assert max(codes) - min(codes) <= 64
    assert calibrate(STAGE, 1)[0] == calibrate(STAGE, 1, level=CAL_INPUT)[0]
