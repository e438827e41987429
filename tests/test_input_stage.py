# ============================================================================
# test_input_stage.py : device and via helpers of the input region
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import input_stage  # noqa: E402
import lovaq_comparator as slice_layout  # noqa: E402


def device(kind, w, l, ng, d="dn", g="gn", s="sn"):
    return {"d": d, "g": g, "s": s, "type": kind, "w": w, "l": l, "ng": str(ng)}


# ----------------------------------------------------------------------------
# Finger arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, rail, gates_up", [("nmos", "vss", True), ("pmos", "vdd", False)])
def test_fingers_take_gates_to_the_channel_side(kind, rail, gates_up):
    drawing = slice_layout.Drawing()
    tail = input_stage.Fingers(drawing, "X1", device(kind, "16u", "0.13u", 4, d="t", g="b", s=rail), 2.0, rail,
                               gates_up)
    tail.place(10.0, 1.0)
    (net, x0, x1, y), = tail.pins()
    assert net == "b" and x1 - x0 == pytest.approx(slice_layout.LINE)
    # gate bar beyond the far edge, drain line over the middle of the fingers
    away = 1 if gates_up else -1
    assert away * (y - 10.0) > 4.0
    (drain, metal, lo, hi, line_y), = tail.landings()
    assert (drain, metal) == ("t", 2) and line_y == pytest.approx(10.0 + away * 2.0)
    assert hi - lo > 1.0
    assert ("Metal1.drawing", rail) in drawing.wiring
    assert not drawing.shorts()


def test_fingers_need_the_source_on_the_rail_or_a_line():
    drawing = slice_layout.Drawing()
    with pytest.raises(ValueError, match="source"):
        input_stage.Fingers(drawing, "X1", device("nmos", "8u", "0.13u", 4, s="tn"), 2.0, "vss", True)
    input_stage.Fingers(drawing, "X1", device("nmos", "8u", "0.13u", 4, s="tn"), 2.0, "vss", True,
                        {"tn": 0.3, "dn": 0.7})


@pytest.mark.parametrize("lower, upper, rail, gates_up", [("XMN4", "XMN3", "vss", True),
                                                          ("XMP10", "XMP9", "vdd", False)])
def test_stack_joins_its_middle_node(lower, upper, rail, gates_up):
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    stack = input_stage.Stack(drawing, lower, upper, netlist, 5.0, rail, gates_up, 0.65)
    stack.place(10.0, 1.0)
    middle = netlist[lower]["d"]
    assert stack.names == {lower, upper}
    assert {net for net, *_ in stack.pins()} == {netlist[lower]["g"], netlist[upper]["g"]}
    assert [net for net, *_ in stack.landings()] == [netlist[upper]["d"]]
    # one Metal2 piece carries the middle node over both arrays
    pieces = list(drawing.wiring[("Metal2.drawing", middle)].merged().each())
    assert len(pieces) == 1
    assert pieces[0].bbox().width() * drawing.layout.dbu > stack.active_width - 1.0
    assert not drawing.shorts()


def test_stack_refuses_devices_not_in_series():
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    with pytest.raises(ValueError, match="series"):
        input_stage.Stack(drawing, "XMN3", "XMN4", netlist, 5.0, "vss", True, 0.65)


def test_pair_width_is_the_drawn_width():
    drawing = slice_layout.Drawing()
    netlist = slice_layout.read_netlist()
    slice_layout.place_pair_common_centroid(drawing, netlist["XMN1"], netlist["XMN2"], 3.0, 5.0, "vss")
    active = drawing.top.dbbox_per_layer(drawing.layer("Activ.drawing"))
    assert active.width() == pytest.approx(input_stage.pair_width(drawing, netlist["XMN1"]))


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

def test_land_pads_each_level():
    drawing = slice_layout.Drawing()
    input_stage.land(drawing, "a", 1, 2.0, 3.0)
    assert {metal for metal, _ in drawing.wiring} == {"Metal1.drawing", "Metal2.drawing", "Metal3.drawing"}
    bare = slice_layout.Drawing()
    input_stage.land(bare, "a", 2, 2.0, 3.0, bare=True)
    assert {metal for metal, _ in bare.wiring} == {"Metal3.drawing"}


# ----------------------------------------------------------------------------
# Input devices
# ----------------------------------------------------------------------------

def test_input_devices_keep_off_the_clocks():
    devices = {"XMN1": device("nmos", "20u", "0.25u", 4, d="fp", g="inp", s="tn")}
    input_stage.check_input_devices(devices)
    devices["XMN5"] = device("nmos", "20u", "0.25u", 4, d="clk", g="inp", s="clk")
    with pytest.raises(ValueError, match="XMN5"):
        input_stage.check_input_devices(devices)


def test_netlist_inputs_keep_off_the_clocks():
    input_stage.check_input_devices(slice_layout.read_netlist())
