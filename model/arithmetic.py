"""Calibration and code arithmetic, integer-exact with the logic."""

import numpy as np

CAL_DECISIONS = 15
CONVERT_DECISIONS = 10

# S0 and S1 in units of 2^-16, epsilon in units of 2^-20, weights in 1/256 of an eighth LSB
SUM_BITS = 16
RADIX_BITS = 20
RADIX_LIMIT = 1 << 15
W1 = 2048 * 256
HALF_STEP = 256
CODE_LOW, CODE_HIGH = -512, 511


def check_decisions(decisions, count):
    if len(decisions) != count or any(d not in (-1, 0, 1) for d in decisions):
        raise ValueError(f"expected {count} decisions in -1, 0, +1, got {list(decisions)}")


def check_strobe(strobe):
    if strobe not in (0, 1):
        raise ValueError(f"a second strobe is 0 or 1, got {strobe}")


def pair_sums(frame_a, strobe_a, frame_b, strobe_b):
    """(S0, S1) of one calibration pair from the decisions d2..d15 and b of frames A and B."""
    check_decisions(frame_a, CAL_DECISIONS - 1)
    check_decisions(frame_b, CAL_DECISIONS - 1)
    check_strobe(strobe_a)
    check_strobe(strobe_b)
    s0 = 2 * (strobe_a - strobe_b)
    s1 = 0
    for k, (da, db) in enumerate(zip(frame_a, frame_b), start=2):
        step = (da - db) << (SUM_BITS + 1 - k)
        s0 += step
        s1 += (k - 1) * step
    return s0, s1


def truncate_divide(numerator, denominator):
    quotient = abs(numerator) // abs(denominator)
    return quotient if (numerator < 0) == (denominator < 0) else -quotient


def radix_error(sums):
    """E = epsilon * 2^20 from the (S0, S1) of N pairs, truncated toward zero and clamped."""
    pairs = len(sums)
    numerator = (pairs << SUM_BITS) - sum(s0 for s0, _ in sums)
    denominator = sum(s1 for _, s1 in sums)
    if denominator == 0:
        return 0
    estimate = truncate_divide(numerator << RADIX_BITS, denominator)
    return max(-RADIX_LIMIT, min(RADIX_LIMIT - 1, estimate))


def weights(radix_code):
    """W2..W10 for E, each 2^(20-k) plus (k-1)*E/2^k rounded half up."""
    return [(1 << (20 - k)) + (((k - 1) * radix_code + (1 << (k - 1))) >> k)
            for k in range(2, CONVERT_DECISIONS + 1)]


def nominal_weights():
    return weights(0)


def code(decisions, strobe, frame_weights):
    """DOUT of a conversion frame from d1..d10, b and the weights W2..W10."""
    check_decisions(decisions, CONVERT_DECISIONS)
    check_strobe(strobe)
    if len(frame_weights) != CONVERT_DECISIONS - 1:
        raise ValueError(f"expected weights W2..W10, got {list(frame_weights)}")
    total = decisions[0] * W1 + HALF_STEP * (2 * strobe - 1)
    total += sum(d * w for d, w in zip(decisions[1:], frame_weights))
    return max(CODE_LOW, min(CODE_HIGH, total >> 11)) - CODE_LOW


def codes(decisions, strobes, frame_weights):
    """DOUT of many conversion frames at once, one row of d1..d10 a frame; equal to code() on each."""
    decisions = np.asarray(decisions, dtype=np.int64)
    strobes = np.asarray(strobes, dtype=np.int64)
    if decisions.ndim != 2 or decisions.shape[1] != CONVERT_DECISIONS or strobes.shape != decisions.shape[:1]:
        raise ValueError(f"expected rows of {CONVERT_DECISIONS} decisions and one strobe a row")
    if np.any(np.abs(decisions) > 1) or np.any((strobes != 0) & (strobes != 1)):
        raise ValueError("decisions lie in -1, 0, +1 and strobes in 0, 1")
    weights = np.concatenate([[W1], np.asarray(frame_weights, dtype=np.int64)])
    total = decisions @ weights + HALF_STEP * (2 * strobes - 1)
    return np.clip(total >> 11, CODE_LOW, CODE_HIGH) - CODE_LOW
