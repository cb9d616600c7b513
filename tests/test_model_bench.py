"""The model bench's open-loop gain figure, on staircases whose error follows a known gain."""

import numpy as np
import pytest

from measure.fit import MeasureError
from model.bench import static_gain
from model.blocks import Staircase

INVERSE_BETA = 2.5


def staircase_of(gain):
    """Outputs from -0.6 to 0.6 V, each with the summing-node difference and the settled error of that gain."""
    final = np.linspace(-0.6, 0.6, 25)
    summing = -final / gain if gain else np.zeros_like(final)
    zeros = np.zeros_like(final)
    return Staircase(settled=final, step=zeros, error=INVERSE_BETA * summing, final=final,
                     final_error=INVERSE_BETA * summing, summing=summing, common=zeros, summing_reset=0.0)


def test_finite_gain_reads_its_magnitude_and_sign():
    gain_db, sign = static_gain(staircase_of(5000))
    assert gain_db == pytest.approx(20 * np.log10(5000), abs=1e-6)
    assert sign == 1


def test_error_rising_with_the_output_reads_the_other_sign():
    gain_db, sign = static_gain(staircase_of(-7000))
    assert gain_db == pytest.approx(20 * np.log10(7000), abs=1e-6)
    assert sign == -1


def test_error_that_does_not_move_is_an_error():
    with pytest.raises(MeasureError):
        static_gain(staircase_of(0))
