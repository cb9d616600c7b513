"""Project decks on signoff's header and cells."""

import pytest

from measure import deck
from measure.converter import DECK
from measure.fit import MeasureError


def test_compose_puts_the_includes_after_the_title(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("Title line\nR1 a 0 1k\n.end\n")
    lines = deck.compose(str(path), "/h.spice", "/n.spice").split("\n")
    assert lines[:4] == ["Title line", ".include /h.spice", ".include /n.spice", "R1 a 0 1k"]
    assert lines.count(".end") == 1


def test_converter_deck_is_written_out_whole():
    lines = deck.compose(DECK, "/run/header.spice", "/run/cells.spice").split("\n")
    assert lines[0].startswith("Llacyra whole converter")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert not any("$ROOT" in line for line in lines)
    assert any("d_cosim" in line and deck.ROOT in line for line in lines)
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]


def test_compose_refuses_a_missing_include(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.include missing.spice\n.end\n")
    with pytest.raises(MeasureError):
        deck.compose(str(path), "h", "n")


def test_signoff_paths_need_the_run_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(MeasureError):
        deck.signoff_paths()
