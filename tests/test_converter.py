"""Converter bench: the model-against-transistor code error and the model's one-pair radix code."""

import dataclasses
import os
import tomllib

import numpy as np
import pytest

from measure import converter
from measure.fit import MeasureError
from model import arithmetic, converter as model
from model.converter import calibration_pairs, cycle_gain, dc_radix_code, stage_from
from test_model_blocks import synthetic_parameters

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


# the model's one-pair radix code

def slipped(parameters, share):
    capacitors = dict(parameters.capacitors, cs_p=parameters.capacitors["cs_p"] * (1 + share),
                      cs_n=parameters.capacitors["cs_n"] * (1 + share))
    return dataclasses.replace(parameters, capacitors=capacitors)


def test_one_pair_radix_code_is_the_logic_arithmetic_on_the_model_decisions():
    parameters = synthetic_parameters()
    pairs = calibration_pairs(stage_from(parameters), 1)
    expected = arithmetic.radix_error([arithmetic.pair_sums(*pair) for pair in pairs])
    assert dc_radix_code(parameters) == expected


def test_one_pair_radix_code_follows_the_cycle_gain():
    # One pair resolves E to one strobe step of 2 * 2^20 / S1, about 32 codes.
    parameters = synthetic_parameters()
    epsilon = 1 - cycle_gain(stage_from(parameters)) / 2
    assert dc_radix_code(parameters) == pytest.approx(epsilon * 2 ** 20, abs=40)


def radix_agreement_limit():
    with open(os.path.join(converter.ROOT, "signoff", "adc.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "radix_agreement")


def test_a_one_percent_cs_slip_moves_the_radix_code_far_past_the_row():
    # Cs/Cf up by 1 % raises the radix by about 0.5 %, so E falls by about 5000 codes.
    parameters = synthetic_parameters()
    moved = dc_radix_code(parameters) - dc_radix_code(slipped(parameters, 0.01))
    assert 4500 < moved < 5800
    assert dc_radix_code(slipped(parameters, -0.01)) - dc_radix_code(parameters) > 4500
    assert moved > 4 * radix_agreement_limit()


def test_the_calibration_level_moves_the_radix_code_by_less_than_two_strobe_steps(monkeypatch):
    # The level only decides where the last residues fall, so E moves within the pair's resolution.
    parameters = synthetic_parameters()
    nominal = dc_radix_code(parameters)
    read = []
    for shift in np.linspace(-0.01, 0.01, 41):
        monkeypatch.setattr(model, "CAL_INPUT", model.REFERENCE / 4 - 2 * model.TAP_DROOP + shift)
        read.append(dc_radix_code(parameters))
    assert max(abs(code - nominal) for code in read) <= 64 < radix_agreement_limit()
