"""Devices of the amplifier core found by their nets, in the schematic and in an extraction."""

import os
import subprocess
import sys

import pytest

from measure import loop_bench, netlist, probed, tail
from measure.fit import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
EXTRACTED = os.path.join(CASES, "core_extracted.spice")
SCHEMATIC = [os.path.join(ROOT, "circuits", name) for name in ("ota_core.spice", "ota.spice", "cmfb.spice")]


def schematic_text():
    return "\n".join(open(path).read() for path in SCHEMATIC)


def names(devices):
    return sorted(".".join(device.path) for device in devices)


# extraction

def test_fingers_either_way_round_are_found():
    devices = netlist.flatten(open(EXTRACTED).read(), "ota_core")
    tail_fingers = netlist.mosfets(devices, "sky130_fd_pr__nfet_01v8_lvt", gate="vtc", channel=("xamp_tail", "vss"))
    assert names(tail_fingers) == ["x0", "x1"]


def test_other_gates_models_and_channels_are_left_out():
    devices = netlist.flatten(open(EXTRACTED).read(), "ota_core")
    fast_p = netlist.mosfets(devices, "sky130_fd_pr__pfet_01v8", gate="vpf", channel=("xamp_fold_p", "vdd"))
    assert names(fast_p) == ["x5", "x6", "x7"]
    fixed = netlist.mosfets(devices, "sky130_fd_pr__nfet_01v8", gate="ibn", channel=("xamp_tail", "vss"))
    assert names(fixed) == ["x2"]


def test_continued_line_and_net_piece_count():
    devices = netlist.flatten(open(EXTRACTED).read(), "ota_core")
    fast_n = netlist.mosfets(devices, "sky130_fd_pr__pfet_01v8", gate="vpf", channel=("xamp_fold_n", "vdd"))
    assert names(fast_n) == ["x8", "x9"]
    assert fast_n[1].parameter("ps") == "2.29"


def test_probe_sums_name_the_kit_device_inside_each_finger():
    devices = netlist.flatten(open(EXTRACTED).read(), "ota_core")
    fingers = netlist.mosfets(devices, "sky130_fd_pr__nfet_01v8_lvt", gate="vtc", channel=("xamp_tail", "vss"))
    assert netlist.total("xdut", fingers, "id") == (
        "(@m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[id])")


def test_sum_over_no_device_fails():
    with pytest.raises(MeasureError):
        netlist.total("xdut", [], "gm")


def test_multiplier_is_refused():
    text = ".subckt c a b\nX1 a g b b sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2\n.ends\n"
    devices = netlist.flatten(text, "c")
    with pytest.raises(MeasureError):
        netlist.mosfets(devices, "sky130_fd_pr__pfet_01v8", gate="g", channel=("a", "b"))


# schematic

def test_schematic_core_is_flattened_with_extraction_names():
    devices = netlist.flatten(schematic_text(), "ota_core")
    tail_device = netlist.mosfets(devices, "sky130_fd_pr__nfet_01v8_lvt", gate="vtc", channel=("xamp_tail", "vss"))
    assert names(tail_device) == ["xamp.xm4"]
    assert netlist.probe("xdut", tail_device[0], "id") == "@m.xdut.xamp.xm4.msky130_fd_pr__nfet_01v8_lvt[id]"
    fast_n = netlist.mosfets(devices, "sky130_fd_pr__pfet_01v8", gate="vpf", channel=("xamp_fold_n", "vdd"))
    assert names(fast_n) == ["xamp.xm8"]
    followers = netlist.mosfets(devices, "sky130_fd_pr__nfet_03v3_nvt", gate="svop", channel=("xcmfb_fsup", "xcmfb_fol_p"))
    assert names(followers) == ["xcmfb.xf1"]


def test_wrong_port_count_fails():
    text = ".subckt top a b\nX1 a b leaf\n.ends\n.subckt leaf p q r\nR1 p q 1k\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(text, "top")


@pytest.mark.parametrize("text", [".subckt top a\nX1 a b leaf\n", ".ends\n", "+ w=1\n"])
def test_broken_netlist_fails(text):
    with pytest.raises(MeasureError):
        netlist.flatten(text, "top")


def test_first_definition_wins():
    text = ".subckt c a b\nX1 a g b b sky130_fd_pr__pfet_01v8\n.ends\n.subckt c a b\nX2 a g b b sky130_fd_pr__pfet_01v8\n.ends\n"
    assert names(netlist.flatten(text, "c")) == ["x1"]


# benches

def test_bench_finders_on_the_extraction_case():
    fast = loop_bench.fast_sources(EXTRACTED)
    assert [len(fast[word]) for word in ("FAST_GM_P", "FAST_GM_N")] == [3, 2]
    tails = tail.tail_devices(EXTRACTED)
    assert [len(tails[word]) for word in ("TAIL_ID", "FIXED_ID")] == [2, 1]


def test_bench_placeholders_are_in_the_decks():
    for deck, words in ((loop_bench.DECK, loop_bench.FAST_SOURCES), (tail.DECK, tail.TAIL_DEVICES)):
        text = probed.fill(open(deck).read(), {word: "(1)" for word in words})
        assert not any(word in text for word in words)


def test_fill_replaces_whole_words_only():
    text = "let a = TAIL_ID\nlet b = TAIL_ID_OLD\n"
    assert probed.fill(text, {"TAIL_ID": "(@m.x1[id])"}) == "let a = (@m.x1[id])\nlet b = TAIL_ID_OLD\n"
    with pytest.raises(MeasureError):
        probed.fill(text, {"FIXED_ID": "(0)"})


@pytest.mark.parametrize("module", ["measure.tail", "measure.loop_bench"])
def test_command_without_the_core_fails_before_simulating(tmp_path, module):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=os.path.join(CASES, "bias_only.spice"))
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert not list(tmp_path.iterdir())
