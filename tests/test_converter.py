"""Converter bench: the model-against-transistor code error."""

import pytest

from measure import converter
from measure.fit import MeasureError

CODES = [50, 182, 314, 446, 577, 709, 841, 972]


def test_code_error_is_the_largest_difference():
    model = [51, 182, 314, 446, 577, 709, 841, 975]
    assert converter.code_error(model, CODES) == 3
    assert converter.code_error(CODES, model) == 3


def test_code_error_picks_the_worst_in_either_order():
    low_first = [48, 182, 314, 446, 577, 709, 841, 973]
    high_first = [51, 182, 314, 446, 577, 709, 841, 970]
    assert converter.code_error(low_first, CODES) == 2
    assert converter.code_error(high_first, CODES) == 2


def test_code_error_refuses_missing_codes():
    with pytest.raises(MeasureError):
        converter.code_error(CODES[:7], CODES)
    with pytest.raises(MeasureError):
        converter.code_error(CODES, [])
