"""Distance between the gate-area centroids of the two sides of each matched group in the drawn core."""

import dataclasses
import math
import re
import sys

import klayout.db as db

from measure import extracted
from measure.fit import MeasureError

CELL = "ota_core"
SUPPLIES = {"vdd", "vss"}

# sky130 layers as Magic writes them
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}

# label and pin layers, by the conductor they name
LABELS = {
    "poly": [(66, 5), (66, 16)], "li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)],
}


@dataclasses.dataclass(frozen=True)
class Side:
    gates: frozenset
    channel: str = ""

    def holds(self, gate, channel):
        return bool(gate & self.gates) and not gate & SUPPLIES and (not self.channel or self.channel in channel)

    def nets(self):
        return {*self.gates, *[self.channel] * bool(self.channel)}


GROUPS = {
    "input": (Side(frozenset({"vip"})), Side(frozenset({"vin"}))),
    "dda_a": (Side(frozenset({"mid_p"}), "tail_a"), Side(frozenset({"mid_c"}), "tail_a")),
    "dda_b": (Side(frozenset({"mid_n"}), "tail_b"), Side(frozenset({"mid_c"}), "tail_b")),
    "tails": (Side(frozenset({"tail_bias"}), "tail_a"), Side(frozenset({"tail_bias"}), "tail_b")),
    "followers": (Side(frozenset({"svop", "svon"})), Side(frozenset({"vcm"}))),
}


@dataclasses.dataclass
class Gate:
    gate: frozenset
    channel: frozenset
    area: float
    x: float
    y: float


def names(net):
    return frozenset(word for word in (net.name if net else "").lower().split(",") if word)


def polygon_moments(polygon):
    """Area and first moments of a polygon with holes, by the shoelace formula, in database units.

    KLayout turns hulls clockwise and holes the other way, so the signs are set from the total.
    """
    area = moment_x = moment_y = 0.0
    for contour in [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]:
        for first, second in zip(contour, contour[1:] + contour[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross / 2
            moment_x += (first.x + second.x) * cross / 6
            moment_y += (first.y + second.y) * cross / 6
    sign = -1 if area < 0 else 1
    return sign * area, sign * moment_x, sign * moment_y


def read_cell(path, top=None):
    """The GDS at path and its cell top, or its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    cells = [layout.cell(top)] if top else layout.top_cells()
    if len(cells) != 1 or cells[0] is None:
        raise MeasureError(f"{path} has no cell {top}" if top else f"{path} has {len(cells)} top cells")
    return layout, cells[0]


def extract(path, top=None):
    """KLayout's netlist of the flattened layout, one device for each MOS gate region, named by its labels."""
    layout, cell = read_cell(path, top)
    cell.flatten(-1, True)
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # layers
    drawn = {name: extraction.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
    labels = {name: [extraction.make_text_layer(layout.layer(*pair), f"{name}_{pair[1]}") for pair in pairs]
              for name, pairs in LABELS.items()}
    poly = drawn["poly"] - drawn["poly_resistor"]
    pdiff, ndiff = drawn["diff"] & drawn["nwell"], drawn["diff"] - drawn["nwell"]
    pgate, ngate = pdiff & poly, ndiff & poly
    psd, nsd = pdiff - pgate, ndiff - ngate
    ntap, ptap = drawn["tap"] & drawn["nwell"], drawn["tap"] - drawn["nwell"]
    substrate = db.Region(cell.bbox().enlarged(1000, 1000)) - drawn["nwell"]

    # The MIM's top plate reaches met4 through via3 as well, so via3 over capm must not join met3.
    plate_via, via3 = drawn["via3"] & drawn["capm"], drawn["via3"] - drawn["capm"]
    for region, name in ((poly, "poly_wire"), (pgate, "pgate"), (ngate, "ngate"), (psd, "psd"), (nsd, "nsd"), (ntap, "ntap"),
                         (ptap, "ptap"), (substrate, "substrate"), (plate_via, "plate_via"), (via3, "via3_wire")):
        extraction.register(region, name)

    # devices
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly, "W": drawn["nwell"]})
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})

    # connectivity
    chain = [drawn["licon"], drawn["li"], drawn["mcon"], drawn["met1"], drawn["via"], drawn["met2"], drawn["via2"], drawn["met3"],
             via3, drawn["met4"], drawn["via4"], drawn["met5"]]
    for region in (poly, psd, nsd, ntap, ptap, substrate, drawn["nwell"], drawn["capm"], plate_via, *chain):
        extraction.connect(region)
    for region in (poly, psd, nsd, ntap, ptap):
        extraction.connect(region, drawn["licon"])
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(lower, upper)
    extraction.connect(drawn["nwell"], ntap)
    extraction.connect(substrate, ptap)
    extraction.connect(drawn["capm"], plate_via)
    extraction.connect(plate_via, drawn["met4"])
    conductors = {"poly": poly, **{name: drawn[name] for name in LABELS if name != "poly"}}
    for name, texts in labels.items():
        for text in texts:
            extraction.connect(conductors[name], text)
    extraction.extract_netlist()
    return layout, extraction


def read_gates(path, top=None):
    """Every MOS gate region of the layout as one Gate, and every label found on a net."""
    layout, extraction = extract(path, top)
    circuits = list(extraction.netlist().each_circuit_top_down())
    if len(circuits) != 1:
        raise MeasureError(f"the flattened layout gave {len(circuits)} circuits, not one")
    circuit = circuits[0]
    labelled = set().union(*(names(net) for net in circuit.each_net()))
    gates, unit = [], layout.dbu
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name != "G":
                continue
            device = terminal.device()
            ends = [device.net_for_terminal(device.device_class().terminal_id(end)) for end in ("S", "D")]
            area = moment_x = moment_y = 0.0
            for region in extraction.shapes_of_terminal(terminal, db.ICplxTrans()).values():
                for polygon in region.merged().each():
                    part = polygon_moments(polygon)
                    area, moment_x, moment_y = area + part[0], moment_x + part[1], moment_y + part[2]
            if area <= 0:
                raise MeasureError(f"a gate near {device.trans.disp} has no area")
            gates.append(Gate(names(net), frozenset().union(*map(names, ends)), area * unit * unit,
                              moment_x / area * unit, moment_y / area * unit))
    if not gates:
        raise MeasureError(f"{path} holds no transistor gate")
    return gates, labelled


def centroid(gates):
    area = sum(gate.area for gate in gates)
    return sum(gate.x * gate.area for gate in gates) / area, sum(gate.y * gate.area for gate in gates) / area


def group_offset(gates, labelled, sides):
    """Distance in um between the centroids of the two sides."""
    if unlabelled := sorted(set().union(*(side.nets() for side in sides)) - labelled):
        raise MeasureError(f"no label names the net {', '.join(unlabelled)}")
    found = [[gate for gate in gates if side.holds(gate.gate, gate.channel)] for side in sides]
    for side, members in zip(sides, found):
        if not members:
            raise MeasureError(f"no gate on {'/'.join(sorted(side.gates))}" + f" with {side.channel}" * bool(side.channel))
    (x1, y1), (x2, y2) = map(centroid, found)
    return math.hypot(x1 - x2, y1 - y2), found


def plain(net, ports):
    """The schematic's own name of an extracted inner net, without the instance prefix."""
    return net if net in ports else re.sub(r"^x[^_]*_", "", net)


def same_gates(drawn, subcircuit, sides):
    """Refuse a side whose gates differ in number or area from those of Magic's extraction of the same layout."""
    transistors = [device for device in subcircuit.devices if "fet" in device.model]
    for side, members in zip(sides, drawn):
        theirs = []
        for device in transistors:
            if len(device.nodes) != 4:
                raise MeasureError(f"transistor {device.name} has {len(device.nodes)} terminals")
            drain, gate, source, _ = (plain(node, subcircuit.ports) for node in device.nodes)
            if side.holds(frozenset({gate}), {drain, source}):
                theirs.append(extracted.number(device.values["w"]) * extracted.number(device.values["l"]))
        ours = sum(gate.area for gate in members)
        if len(theirs) != len(members) or not math.isclose(sum(theirs), ours, rel_tol=1e-3):
            raise MeasureError(f"{'/'.join(sorted(side.gates))}: {len(members)} gates of {ours:.4g} um2 in the GDS, "
                               f"{len(theirs)} of {sum(theirs):.4g} um2 in Magic's extraction")


def main():
    if len(sys.argv) != 2:
        print("usage: python -m measure.centroids LAYOUT.gds", file=sys.stderr)
        return 2
    failures = []
    try:
        subcircuit = extracted.from_signoff(CELL)
        gates, labelled = read_gates(sys.argv[1], CELL)
    except (MeasureError, KeyError) as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    for name, sides in GROUPS.items():
        try:
            offset, found = group_offset(gates, labelled, sides)
            same_gates(found, subcircuit, sides)
        except (MeasureError, KeyError) as error:
            failures.append(f"{name}: {error}")
            continue
        print(f"{name}_offset_um = {offset:.4f}")
    if failures:
        print(f"centroids: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
