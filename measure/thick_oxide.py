"""Thick-oxide rules of the SKY130 periphery rules that the sign-off DRC deck leaves out, on a drawn GDS.

The sign-off command runs the kit's sky130A_mr.drc, which checks the width and spacing of the thick-oxide
marker (hvi, 75/20) and of the native implant (hvntm, 125/20) but not where they meet thin-oxide devices.
The drawn core's native followers (nfet_03v3_nvt) are the one thick-oxide device in the project, so this
check holds those edges with the values of the kit's other KLayout deck, sky130A.lydrc:

    hvdifftap.21  diff or tap must not straddle hvi
    hvdifftap.22  hvi encloses diff or tap by 0.18 um
    hvdifftap.23  hvi is 0.18 um from diff or tap outside it
    hvntm.4       hvntm is 0.185 um from n+ diff outside nwell and hvi
    hvntm.5       hvntm is 0.185 um from p+ diff in nwell and outside hvi
    hvntm.6a      hvntm is 0.185 um from p+ tap outside nwell and hvi

python3 -m measure.thick_oxide GDS prints one line a broken rule and exits 1 if any is broken.
"""

import sys

import klayout.db as db

from measure.centroids import DRAWN, read_cell
from measure.fit import MeasureError

CELL = "ota_core"

LAYERS = {"nwell": DRAWN["nwell"], "diff": DRAWN["diff"], "tap": DRAWN["tap"], "hvi": (75, 20), "hvntm": (125, 20)}

HVI_SPACE_UM = 0.18
HVI_ENCLOSURE_UM = 0.18
HVNTM_SPACE_UM = 0.185


def read(path, top=CELL):
    """The flattened, merged layers of the cell top in the GDS at path, in database units."""
    layout, cell = read_cell(path, top)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return layout.dbu, regions


def places(markers, dbu):
    """Centres of the marker edges or edge pairs, in um."""
    return [(marker.bbox().center().x * dbu, marker.bbox().center().y * dbu) for marker in markers.each()]


def violations(path, top=CELL):
    """Broken rules as (rule, text, places in um); an empty list when every rule holds."""
    dbu, r = read(path, top)
    difftap = (r["diff"] + r["tap"]).merged()
    space = round(HVI_SPACE_UM / dbu)
    enclosure = round(HVI_ENCLOSURE_UM / dbu)
    hvntm_space = round(HVNTM_SPACE_UM / dbu)
    thin_n_diff = r["diff"] - r["nwell"] - r["hvi"]
    thin_p_diff = (r["diff"] & r["nwell"]) - r["hvi"]
    thin_p_tap = r["tap"] - r["nwell"] - r["hvi"]

    checks = [
        ("hvdifftap.21", "diff or tap straddles hvi", (r["hvi"] & difftap).edges() - difftap.edges()),
        ("hvdifftap.22", f"hvi encloses diff or tap by less than {HVI_ENCLOSURE_UM} um",
         r["hvi"].enclosing_check(difftap, enclosure)),
        ("hvdifftap.23", f"hvi is less than {HVI_SPACE_UM} um from diff or tap outside it",
         r["hvi"].separation_check(difftap, space)),
        ("hvntm.4", f"hvntm is less than {HVNTM_SPACE_UM} um from n+ diff", r["hvntm"].separation_check(thin_n_diff, hvntm_space)),
        ("hvntm.5", f"hvntm is less than {HVNTM_SPACE_UM} um from p+ diff", r["hvntm"].separation_check(thin_p_diff, hvntm_space)),
        ("hvntm.6a", f"hvntm is less than {HVNTM_SPACE_UM} um from p+ tap", r["hvntm"].separation_check(thin_p_tap, hvntm_space)),
    ]
    return [(rule, text, places(markers, dbu)) for rule, text, markers in checks if not markers.is_empty()]


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.thick_oxide GDS", file=sys.stderr)
        return 2
    try:
        found = violations(sys.argv[1])
    except MeasureError as error:
        print(f"thick_oxide: {error}", file=sys.stderr)
        return 2
    for rule, text, at in found:
        where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in at)
        print(f"{rule}: {len(at)} of '{text}' at {where}")
    print(f"thick_oxide: {len(found)} rules broken in {sys.argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
