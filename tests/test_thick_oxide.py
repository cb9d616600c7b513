"""Thick-oxide rules that the sign-off DRC deck leaves out, on the drawn core and on small drawn cases."""

import pathlib

import klayout.db as db
import pytest

from measure import thick_oxide
from measure.fit import MeasureError

GDS = pathlib.Path(__file__).resolve().parents[1] / "build" / "layout" / "ota_core.gds"


def write(path, boxes):
    """A cell ota_core of boxes (layer name, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota_core")
    for name, *box in boxes:
        cell.shapes(layout.layer(*thick_oxide.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# a native device's diffusion and tap ring inside hvi and hvntm, as the kit's generator draws them
NATIVE = [("diff", 0.5, 0.5, 3.5, 3.5), ("tap", 0, 0, 4, 0.17), ("hvi", -0.185, -0.185, 4.185, 4.185),
          ("hvntm", 0.2, 0.2, 3.8, 3.8)]


def rules(path):
    return [rule for rule, _, _ in thick_oxide.violations(path)]


def test_drawn_core_breaks_no_thick_oxide_rule():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: make layout writes it")
    assert thick_oxide.violations(GDS) == []


def test_native_device_alone_holds(tmp_path):
    assert rules(write(tmp_path / "alone.gds", NATIVE)) == []


def test_thin_tap_at_the_rule_holds(tmp_path):
    # the tap 0.18 um from the hvi edge at x = 4.185 um
    path = write(tmp_path / "at.gds", NATIVE + [("tap", 4.365, 0, 6, 0.17)])
    assert rules(path) == []


def test_thin_tap_too_near_hvi_is_found(tmp_path):
    # a thin-oxide tap ring 0.3 um from the native device's ring, 0.115 um from its hvi
    path = write(tmp_path / "near.gds", NATIVE + [("tap", 4.3, 0, 6, 0.17)])
    found = thick_oxide.violations(path)
    assert [rule for rule, _, _ in found] == ["hvdifftap.23"]
    (x, y), = found[0][2]
    assert x == pytest.approx(4.2425, abs=0.001) and y == pytest.approx(0.085, abs=0.001)


def test_hvi_short_of_its_tap_is_found(tmp_path):
    boxes = [("diff", 0.5, 0.5, 3.5, 3.5), ("tap", 0, 0, 4, 0.17), ("hvi", -0.1, -0.185, 4.185, 4.185)]
    assert rules(write(tmp_path / "short.gds", boxes)) == ["hvdifftap.22"]


def test_tap_across_the_hvi_edge_is_found(tmp_path):
    boxes = [("diff", 0.5, 0.5, 3.5, 3.5), ("tap", -1, 0, 4, 0.17), ("hvi", -0.185, -0.185, 4.185, 4.185)]
    assert "hvdifftap.21" in rules(write(tmp_path / "across.gds", boxes))


def test_thin_diffusion_near_hvntm_is_found(tmp_path):
    # an n+ diffusion 0.5 um outside hvi but 0.1 um from an hvntm drawn past it
    boxes = [("diff", 0.5, 0.5, 3.5, 3.5), ("hvi", 0.32, 0.32, 3.68, 3.68), ("hvntm", 0.2, 0.2, 3.9, 3.8),
             ("diff", 4.0, 0.5, 5.0, 3.5)]
    assert "hvntm.4" in rules(write(tmp_path / "hvntm.gds", boxes))


def test_missing_cell_is_an_error(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(MeasureError):
        thick_oxide.violations(path)
