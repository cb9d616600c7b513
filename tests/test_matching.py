"""Matching figures of the drawn core: wiring capacitance of pairs and centroids of groups."""

import klayout.db as db
import pytest

from measure import centroids, extracted, wiring
from measure.fit import MeasureError

PAIR = (centroids.Side(frozenset({"vip"})), centroids.Side(frozenset({"vin"})))


# synthetic layouts

def draw_transistor(layout, cell, x, gate, channel=""):
    """An nfet of 4 um by 0.5 um at x um, its gate and one side labelled on li1."""
    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x + left, bottom, x + right, top))

    def label(name, left, bottom):
        box(centroids.DRAWN["licon"], left, bottom, left + 0.17, bottom + 0.17)
        box(centroids.DRAWN["li"], left - 0.1, bottom - 0.1, left + 0.27, bottom + 0.27)
        cell.shapes(layout.layer(67, 5)).insert(db.DText(name, x + left + 0.08, bottom + 0.08))

    box(centroids.DRAWN["diff"], 0, 0, 2, 4)
    box(centroids.DRAWN["poly"], 0.75, -0.5, 1.25, 5.5)
    box(centroids.DRAWN["poly"], 0.5, 4.8, 1.5, 5.8)
    label(gate, 0.9, 5.2)
    if channel:
        label(channel, 0.2, 1.9)


def write_layout(path, devices):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota_core")
    for x, gate, *channel in devices:
        draw_transistor(layout, cell, x, gate, *channel)
    layout.write(str(path))
    return path


def offset(path, sides=PAIR):
    gates, labelled = centroids.read_gates(path, "ota_core")
    return centroids.group_offset(gates, labelled, sides)[0]


def test_common_centroid_pair_reads_zero(tmp_path):
    path = write_layout(tmp_path / "abba.gds", [(0, "vip"), (10, "vin"), (20, "vin"), (30, "vip")])
    assert offset(path) == pytest.approx(0, abs=1e-6)


def test_pair_drawn_side_by_side_reads_its_offset(tmp_path):
    # vip at 0 and 10 um, vin at 20 and 30 um: centroids 20 um apart
    path = write_layout(tmp_path / "aabb.gds", [(0, "vip"), (10, "vip"), (20, "vin"), (30, "vin")])
    assert offset(path) == pytest.approx(20, abs=1e-6)


def test_gates_have_their_drawn_area_and_place(tmp_path):
    path = write_layout(tmp_path / "one.gds", [(7, "vip")])
    gates, labelled = centroids.read_gates(path, "ota_core")
    assert len(gates) == 1
    assert gates[0].gate == {"vip"} and "vip" in labelled
    assert gates[0].area == pytest.approx(2.0)
    assert (gates[0].x, gates[0].y) == (pytest.approx(8.0), pytest.approx(2.0))


def test_weights_follow_gate_area(tmp_path):
    path = write_layout(tmp_path / "weights.gds", [(0, "vip"), (10, "vin")])
    gates, _ = centroids.read_gates(path, "ota_core")
    gates.sort(key=lambda gate: gate.x)
    gates[0].area *= 3
    x, _ = centroids.centroid([gates[0], gates[1]])
    assert x == pytest.approx((3 * 1 + 11) / 4)


def test_channel_and_supplies_choose_the_side(tmp_path):
    # the tail_b device and the dummy on vss sit far off and must not count
    path = write_layout(tmp_path / "tails.gds", [(0, "tail_bias", "tail_a"), (10, "tail_bias", "tail_b"),
                                                 (20, "tail_bias", "tail_b"), (30, "tail_bias", "tail_a"),
                                                 (60, "mid_p", "tail_a"), (90, "vss", "tail_a")])
    tails = centroids.GROUPS["tails"]
    assert offset(path, tails) == pytest.approx(0, abs=1e-6)
    gates, labelled = centroids.read_gates(path, "ota_core")
    assert [len(side) for side in centroids.group_offset(gates, labelled, tails)[1]] == [2, 2]


def test_unlabelled_net_is_an_error(tmp_path):
    path = write_layout(tmp_path / "vip.gds", [(0, "vip"), (10, "vip")])
    with pytest.raises(MeasureError, match="vin"):
        offset(path)


def test_side_without_gates_is_an_error(tmp_path):
    # vin labels a source only
    path = write_layout(tmp_path / "nogate.gds", [(0, "vip"), (10, "vip", "vin")])
    with pytest.raises(MeasureError, match="no gate"):
        offset(path)


def test_gates_must_agree_with_magic(tmp_path):
    path = write_layout(tmp_path / "abba.gds", [(0, "vip"), (10, "vin"), (20, "vin"), (30, "vip")])
    gates, labelled = centroids.read_gates(path, "ota_core")
    found = centroids.group_offset(gates, labelled, PAIR)[1]
    lines = [".subckt ota_core vip vin vss", *(f"X{n} d{n} {gate} s{n} vss sky130_fd_pr__nfet_01v8 w=4 l=0.5"
                                              for n, gate in enumerate(["vip", "vin", "vin", "vip"])), ".ends"]
    centroids.same_gates(found, extracted.read("\n".join(lines), "ota_core"), PAIR)
    with pytest.raises(MeasureError, match="Magic"):
        centroids.same_gates(found, extracted.read("\n".join(lines[:-2] + lines[-1:]), "ota_core"), PAIR)


def test_inner_nets_lose_their_instance_prefix():
    assert centroids.plain("xcmfb_tail_a", ["vip"]) == "tail_a"
    assert centroids.plain("xamp_tail", ["vip"]) == "tail"
    assert centroids.plain("vip", ["vip"]) == "vip"


# wiring capacitance of pairs

NETLIST = """* ota_core, extracted by Magic
.subckt ota_core vip vin vop von svop svon vss
X0 a vip b vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 vip vss 10f
Cw1 vin vss 9e-15
Cw2 vip vin 1e-15
Cw3 vop vss 20e-15
Cw4 svop vss 5e-15
Cw5 vop svop 100e-15
Cw6 von vss 25e-15
Rtie0 svon von 1m
.ends ota_core
"""


def test_pair_totals_and_difference():
    figures = wiring.pair_figures(extracted.read(NETLIST, "ota_core"), {"input": (["vip"], ["vin"])})
    assert figures["input_p_ff"] == pytest.approx(11)
    assert figures["input_n_ff"] == pytest.approx(10)
    assert figures["input_diff_ff"] == pytest.approx(1)
    assert figures["input_diff_pct"] == pytest.approx(100 / 10.5)


def test_sense_port_joins_its_output():
    # the 100 fF between vop and svop is inside one net
    figures = wiring.pair_figures(extracted.read(NETLIST, "ota_core"), {"output": (["vop", "svop"], ["von"])})
    assert figures["output_p_ff"] == pytest.approx(25)
    assert figures["output_diff_pct"] == pytest.approx(0)


def test_pieces_of_a_resistance_extraction_count_with_their_net():
    text = NETLIST.replace("Cw1 vin vss", "Cw1 vin__3 vss")
    figures = wiring.pair_figures(extracted.read(text, "ota_core"), {"input": (["vip"], ["vin"])})
    assert figures["input_n_ff"] == pytest.approx(10)


def test_missing_net_is_an_error():
    with pytest.raises(MeasureError, match="svon"):
        wiring.pair_figures(extracted.read(NETLIST, "ota_core"), {"output": (["vop", "svop"], ["von", "svon"])})


@pytest.mark.parametrize("line", ["Cw9 vip vss", "Cw9 vip vss ten", "L1 vip vss 1n", ".param x=1", "Cw9 vip vin vss 1f"])
def test_unparsed_line_is_an_error(line):
    with pytest.raises(MeasureError):
        extracted.read(NETLIST.replace(".ends", line + "\n.ends"), "ota_core")


def test_missing_cell_is_an_error():
    with pytest.raises(MeasureError, match="no subcircuit"):
        extracted.read(NETLIST, "comparator")


def test_signoff_netlist_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        extracted.from_signoff("ota_core")
