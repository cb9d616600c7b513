"""Converter bench: the composed deck and the model-against-transistor code error."""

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


def test_deck_takes_signoff_models_and_cells(tmp_path):
    deck = converter.compose("/run/header.spice", "/run/cells.spice").split("\n")
    assert deck[0].startswith("Llacyra whole converter")
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.lower().startswith(".include") for line in deck[3:])
    assert not any("$ROOT" in line for line in deck)
    assert any("d_cosim" in line and converter.ROOT in line for line in deck)
    assert [line for line in deck if line.strip().lower() == ".end"] == [".end"]


def test_deck_refuses_a_missing_include(tmp_path, monkeypatch):
    broken = tmp_path / "deck.sp"
    broken.write_text("title\n.include missing.spice\n.end\n")
    monkeypatch.setattr(converter, "DECK", str(broken))
    with pytest.raises(MeasureError):
        converter.compose("h", "n")
