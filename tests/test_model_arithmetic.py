import pathlib

import numpy as np
import pytest

from model import arithmetic, logic_cases
from model.converter import calibrate
from model.stage import ideal_stage

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# pair sums

def test_pair_sums_single_decision():
    # e2 = +1 weighs 2^15 in both sums, e15 = -1 weighs -2^2 and -14 * 2^2
    frame_a = [1] + [0] * 12 + [-1]
    assert arithmetic.pair_sums(frame_a, 0, [0] * 14, 0) == (2 ** 15 - 4, 2 ** 15 - 56)


def test_pair_sums_strobe_counts_twice_in_s0_only():
    zeros = [0] * 14
    assert arithmetic.pair_sums(zeros, 1, zeros, 0) == (2, 0)
    assert arithmetic.pair_sums(zeros, 0, zeros, 1) == (-2, 0)


@pytest.mark.parametrize("frame_a, strobe_a", [([0] * 13, 0), ([0] * 13 + [2], 0), ([0] * 14, 2), ([0] * 14, -1)])
def test_pair_sums_refuse_garbage(frame_a, strobe_a):
    with pytest.raises(ValueError):
        arithmetic.pair_sums(frame_a, strobe_a, [0] * 14, 0)


# radix estimate

def test_radix_error_of_a_known_pair():
    # num = 2^16 - (2^15 + 2^14) = 2^14, den = 2^15 + 2 * 2^14 = 2^16, E = 2^14 * 2^20 / 2^16 = 2^18, clamped
    sums = [arithmetic.pair_sums([1, 1] + [0] * 12, 0, [0] * 14, 0)]
    assert sums == [(2 ** 15 + 2 ** 14, 2 ** 16)]
    assert arithmetic.radix_error(sums) == 2 ** 15 - 1


def test_radix_error_truncates_toward_zero():
    # 7 * 2^20 / 3 and its negative are not whole
    assert arithmetic.radix_error([(2 ** 16 - 7, 3 * 2 ** 20)]) == 2
    assert arithmetic.radix_error([(2 ** 16 + 7, 3 * 2 ** 20)]) == -2


def test_radix_error_zero_denominator_and_clamps():
    assert arithmetic.radix_error([(5, 0), (-5, 0)]) == 0
    assert arithmetic.radix_error([(0, 1)]) == 2 ** 15 - 1
    assert arithmetic.radix_error([(2 ** 17, 1)]) == -2 ** 15


def test_noiseless_pair_at_g_1998():
    # the design review's R7 estimator case
    radix_code, _ = calibrate(ideal_stage(1e-3), 1)
    assert radix_code / 2 ** 20 == pytest.approx(1e-3, abs=6e-5)


# weights and codes

def test_weights_radix_two_at_zero():
    assert arithmetic.weights(0) == [2 ** (20 - k) for k in range(2, 11)]


def test_weights_round_half_up():
    # (k - 1) * E / 2^k for E = 2: 0.5 at k = 2 rounds up, 0.5 at k = 3 rounds up, 0.375 at k = 4 rounds down
    weights = arithmetic.weights(2)
    assert weights[:3] == [2 ** 18 + 1, 2 ** 17 + 1, 2 ** 16]
    # -0.5 at k = 2 rounds up to zero
    assert arithmetic.weights(-2)[0] == 2 ** 18


def test_weights_follow_epsilon():
    epsilon = 7e-4
    weights = arithmetic.weights(round(epsilon * 2 ** 20))
    for k, weight in zip(range(2, 11), weights):
        assert weight == pytest.approx(2 ** (20 - k) * (1 + (k - 1) * epsilon), abs=1)


@pytest.mark.parametrize("decisions, strobe, expected", [
    ([1] * 10, 1, 1023), ([-1] * 10, 0, 0), ([0] * 10, 0, 511), ([0] * 10, 1, 512),
    ([1] + [0] * 9, 0, 767), ([-1] + [0] * 9, 1, 256)])
def test_code_at_known_decisions(decisions, strobe, expected):
    assert arithmetic.code(decisions, strobe, arithmetic.nominal_weights()) == expected


def test_code_clamps_instead_of_wrapping():
    large = arithmetic.weights(2 ** 15 - 1)
    assert arithmetic.code([1] * 10, 1, large) == 1023
    assert arithmetic.code([-1] * 10, 0, large) == 0


def test_codes_equal_code_on_random_frames():
    rng = np.random.default_rng(5)
    decisions = rng.integers(-1, 2, (500, 10))
    strobes = rng.integers(0, 2, 500)
    weights = arithmetic.weights(-1234)
    expected = [arithmetic.code(list(row), int(b), weights) for row, b in zip(decisions, strobes)]
    assert list(arithmetic.codes(decisions, strobes, weights)) == expected


def test_code_refuses_garbage():
    with pytest.raises(ValueError):
        arithmetic.code([0] * 9, 0, arithmetic.nominal_weights())
    with pytest.raises(ValueError):
        arithmetic.code([0] * 10, 0, arithmetic.nominal_weights()[:8])
    with pytest.raises(ValueError):
        arithmetic.codes(np.full((2, 10), 3), np.zeros(2), arithmetic.nominal_weights())


# case files of the logic bench

def read_cases(text):
    cases, case = [], None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case":
            case = {"name": words[1], "pairs": [], "frames": []}
        elif words[0] == "pair":
            case["pairs"].append([int(word) for word in words[1:]])
        elif words[0] == "weights":
            case["weights"] = [int(word) for word in words[1:]]
        elif words[0] == "frame":
            case["frames"].append([int(word) for word in words[1:]])
        elif words[0] == "end":
            cases.append(case)
        else:
            raise AssertionError(f"unknown record {line}")
    return cases


@pytest.mark.parametrize("count", [16, 1])
def test_case_file_is_current(count):
    committed = (CASES / f"logic_pairs{count}.txt").read_text()
    assert committed == logic_cases.case_file(count)


@pytest.mark.parametrize("count", [16, 1])
def test_case_file_agrees_with_the_arithmetic(count):
    cases = read_cases((CASES / f"logic_pairs{count}.txt").read_text())
    assert len(cases) > 30
    for case in cases:
        assert len(case["pairs"]) == count and case["frames"]
        sums = [arithmetic.pair_sums(p[0:14], p[14], p[15:29], p[29]) for p in case["pairs"]]
        assert arithmetic.weights(arithmetic.radix_error(sums)) == case["weights"], case["name"]
        for frame in case["frames"]:
            assert len(frame) == 12
            assert arithmetic.code(frame[:10], frame[10], case["weights"]) == frame[11], case["name"]


def test_case_files_reach_both_clamps_and_both_saturations():
    cases = read_cases((CASES / "logic_pairs16.txt").read_text())
    codes = {frame[11] for case in cases for frame in case["frames"]}
    weights = {case["weights"][0] for case in cases}
    assert {0, 1023} <= codes
    assert {2 ** 18 - 2 ** 13, 2 ** 18 + 2 ** 13, 2 ** 18} <= weights
